gosweave clock-supply ripple, DC baseband
.param flo=250e6
.param fripple=15.625e6
.param ripple_pk=50m
.param settle=100n

.include spice/upconverter.spice
.include spice/johnson.spice
.include benches/offcore.inc
.include benches/sources.inc

* Operating point: 1 Tohm from every node to ground helps gmin stepping converge. A
* transient operating point at ss with vdda 1.62 V and vclk 1.98 V left sum_p at 0.79 V
* and the output's DC still 0.13 V high after 100 ns (HR3 36.4 dB). Many runs still fall
* back to it. The shunt draws under 2 pA a node.
.option rshunt=1e12

* Supplies, with the ripple on vclk through 1 ohm
vdda vdda 0 {vdd}
vclk vclk_src 0 sin({vclk} {ripple_pk} {fripple} 0 0 0)
rclk vclk_src vclk 1

* Clock at eight times LO
xclock clk_p clk_n clock_source freq={8*flo}

* Baseband DAC at DC, full scale on I
xdac_ip bbi_p dac level=0.50
xdac_in bbi_n dac level=0.20
xdac_qp bbq_p dac level=0.35
xdac_qn bbq_n dac level=0.35

* Macro with its enables held at vdda, and the off-core network
xdut clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout vdda vdda vdda vdda vdda vclk 0 upconverter
xoffcore rfout load 0 offcore fc={flo}

* Record values for .control
vfr fripple_probe 0 {fripple}

* Cap the step at 4 ps. Halving it moved HR3, HR5 and pout by under 0.05 dB at tt.
.tran 1p {settle + 1/fripple} {settle - 1n} 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(fripple_probe)
run

* Hand one ripple period to the sideband read-out
let fripple = v(fripple_probe)[0]
echo "fbb_hz = $&fripple" > wave_info.txt
wrdata wave.dat v(rfout)
.endc
.end
