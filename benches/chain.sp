gosweave chain, quadrature tone at LO/16
.param flo=250e6
.param fbb={flo/16}
.param settle=100n
.param windows=1
.param bb_cm=0.35
.param bb_pk=0.15

.include spice/upconverter.spice
.include spice/johnson.spice
.include benches/offcore.inc
.include benches/sources.inc

* Operating point: 1 Tohm from every node to ground helps gmin stepping converge. A
* transient operating point at ss with vdda 1.62 V and vclk 1.98 V left sum_p at 0.79 V
* and the output's DC still 0.13 V high after 100 ns (HR3 36.4 dB). Many runs still fall
* back to it. The shunt draws under 2 pA a node.
.option rshunt=1e12

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Clock at eight times LO
xclock clk_p clk_n clock_source freq={8*flo}

* Baseband DAC: I = cos, Q = -sin puts the tone on LO + fbb
xdac_ip bbi_p dac level={bb_cm} peak={bb_pk} freq={fbb} phase=90
xdac_in bbi_n dac level={bb_cm} peak={bb_pk} freq={fbb} phase=270
xdac_qp bbq_p dac level={bb_cm} peak={bb_pk} freq={fbb} phase=180
xdac_qn bbq_n dac level={bb_cm} peak={bb_pk} freq={fbb} phase=0

* Macro with its enables held at vdda, and the off-core network
xdut clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout vdda vdda vdda vdda vdda vclk 0 upconverter
xoffcore rfout load 0 offcore fc={flo}

* Record values for .control
vfbb fbb_probe 0 {fbb}

* Cap the step at 4 ps. Halving it moved HR3, HR5 and pout by under 0.05 dB at tt.
.tran 1p {settle + windows/fbb} {settle - 1n} 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(load) i(vdda) i(vclk) v(vdda) v(vclk) v(fbb_probe)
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
echo "fbb_hz = $&fbb" > wave_info.txt
wrdata wave.dat v(rfout) v(load)
.endc
.end
