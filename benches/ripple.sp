gosweave clock-supply ripple, DC baseband
.param flo=250e6
.param fripple={flo/16}
.param ripple_pk=50m
.param settle=200n
.param release=2n
.param bb_cm=0.35

.include spice/upconverter.spice
.include spice/johnson.spice
.include benches/offcore.inc
.include benches/sources.inc

* Supplies, with the ripple on vclk through 1 ohm
vdda vdda 0 {vdd}
vclk vclk_src 0 sin({vclk} {ripple_pk} {fripple} 0 0 0)
rclk vclk_src vclk 1

* Clock at eight times LO
xclock clk_p clk_n clock_source freq={8*flo}

* Baseband DAC at DC, full scale on I
* The I pair steps out from the common mode after the operating point, so that both sum
* nodes start at their running level whatever the LO state in reset.
xdac_ip bbi_p dac_step level=0.50 start={bb_cm} at={release}
xdac_in bbi_n dac_step level=0.20 start={bb_cm} at={release}
xdac_qp bbq_p dac level=0.35
xdac_qn bbq_n dac level=0.35

* Counter released from reset after the operating point, as in the chain bench
vrun run_src 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
rrun run_src cnt_run 1k

* Macro with its other enables held at vdda, and the off-core network
xdut clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout vdda cnt_run vdda vdda vdda vclk 0 upconverter
xoffcore rfout load 0 offcore fc={flo}

* Record values for .control
vfr fripple_probe 0 {fripple}
vflo flo_probe 0 {flo}

* Step control as in chain.sp
* At ss_cold the worse sideband read -56.69 dBc against -56.71 dBc with a 4 ps cap.
* KLU solves these decks about a fifth faster than the default, with the same figures
.option klu trtol=3
.tran 1p {settle + 1/fripple} {settle - 2/flo} 8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(fripple_probe) v(flo_probe)
run

* Hand one ripple period to the sideband read-out
let fripple = v(fripple_probe)[0]
let flo = v(flo_probe)[0]
echo "flo_hz = $&flo" > wave_info.txt
echo "fbb_hz = $&fripple" >> wave_info.txt
wrdata wave.dat v(rfout)
.endc
.end
