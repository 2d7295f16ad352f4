gosweave chain, quadrature tone at LO/16
.param flo=250e6
.param fbb={flo/16}
.param settle=200n
.param windows=1
.param release=2n
.param bb_cm=0.35
.param bb_pk=0.15

.include spice/upconverter.spice
.include spice/johnson.spice
.include benches/offcore.inc
.include benches/sources.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Clock at eight times LO
xclock clk_p clk_n clock_source freq={8*flo}

* Baseband DAC: I = -cos and Q = sin put the tone on LO + fbb
* Each sine starts from the common mode, Q at time zero and I a quarter period later, so
* the operating point has every baseband node at 0.35 V and the sum nodes at their
* running mean whatever the LO state. A tone already at full scale there left sum_p and
* sum_n 60 mV apart at ss_cold, charged into Cc and Cd.
xdac_ip bbi_p dac level={bb_cm} peak={bb_pk} freq={fbb} phase=0 delay={0.25/fbb}
xdac_in bbi_n dac level={bb_cm} peak={bb_pk} freq={fbb} phase=180 delay={0.25/fbb}
xdac_qp bbq_p dac level={bb_cm} peak={bb_pk} freq={fbb} phase=0
xdac_qn bbq_n dac level={bb_cm} peak={bb_pk} freq={fbb} phase=180

* Counter released from reset after the operating point
* With the counter running at time zero ngspice found no operating point and fell back
* to a transient one, which left Cc charged about 75 mV away from its running level. In
* reset every LO phase is static and the operating point converges.
vrun run_src 0 pwl(0 0 {release} 0 {release + 200p} {vdd})
rrun run_src cnt_run 1k

* Macro with its other enables held at vdda, and the off-core network
xdut clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout vdda cnt_run vdda vdda vdda vclk 0 upconverter
xoffcore rfout load 0 offcore fc={flo}

* Record values for .control
vfbb fbb_probe 0 {fbb}
vflo flo_probe 0 {flo}

* Step control
* An 8 ps cap with trtol 3 moved HR3, HR5 and pout by under 0.07 dB against a 4 ps cap
* with the default trtol at tt and ss_cold, in about 60% of the CPU time. A 16 ps cap
* with the default trtol moved HR5 by 0.18 dB.
* KLU solves these decks about a fifth faster than the default, with the same figures
.option klu trtol=3
.tran 1p {settle + windows/fbb} {settle - 2/flo} 8p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(load) i(vdda) i(vclk) v(vdda) v(vclk) v(fbb_probe) v(flo_probe)
run

* Supply power over the last window
let fbb = v(fbb_probe)[0]
let tstop = time[length(time) - 1]
let tfrom = tstop - 1/fbb
let pdda = -v(vdda)*i(vdda)
let pclk = -v(vclk)*i(vclk)
meas tran pdda_avg avg pdda from=$&tfrom to=$&tstop
meas tran pclk_avg avg pclk from=$&tfrom to=$&tstop
meas tran rfout_avg avg v(rfout) from=$&tfrom to=$&tstop
let power_mw = (pdda_avg + pclk_avg)*1e3
let vdda_mw = pdda_avg*1e3
let vclk_mw = pclk_avg*1e3
let rfout_dc_mv = rfout_avg*1e3
let idda_ma = pdda_avg/v(vdda)[0]*1e3
echo "power_mw = $&power_mw"
echo "vdda_mw = $&vdda_mw"
echo "vclk_mw = $&vclk_mw"
echo "idda_ma = $&idda_ma"
echo "rfout_dc_mv = $&rfout_dc_mv"

* Hand the window to the harmonic read-out
let flo = v(flo_probe)[0]
echo "flo_hz = $&flo" > wave_info.txt
echo "fbb_hz = $&fbb" >> wave_info.txt
wrdata wave.dat v(rfout) v(load)
.endc
.end
