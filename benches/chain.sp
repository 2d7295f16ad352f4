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

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Clock at eight times LO, 0.4 V peak per side around 0.9 V from 50 ohm
vclk_p clk_p_src 0 sin(0.9 0.4 {8*flo} 0 0 0)
vclk_n clk_n_src 0 sin(0.9 0.4 {8*flo} 0 0 180)
rclk_p clk_p_src clk_p 50
rclk_n clk_n_src clk_n 50

* Baseband DAC through 1 kohm: I = cos, Q = -sin puts the tone on LO + fbb
vbbi_p bbi_p_src 0 sin({bb_cm} {bb_pk} {fbb} 0 0 90)
vbbi_n bbi_n_src 0 sin({bb_cm} {bb_pk} {fbb} 0 0 270)
vbbq_p bbq_p_src 0 sin({bb_cm} {bb_pk} {fbb} 0 0 180)
vbbq_n bbq_n_src 0 sin({bb_cm} {bb_pk} {fbb} 0 0 0)
rbbi_p bbi_p_src bbi_p 1k
rbbi_n bbi_n_src bbi_n 1k
rbbq_p bbq_p_src bbq_p 1k
rbbq_n bbq_n_src bbq_n 1k

* Macro with its enables held at vdda, and the off-core network
xdut clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout vdda vdda vdda vdda vdda vclk 0 upconverter
xoffcore rfout load 0 offcore

* Record values for .control
vfbb fbb_probe 0 {fbb}
vwin window_probe 0 {windows}

.tran 1p {settle + windows/fbb} {settle - 1n} 2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(load) i(vdda) i(vclk) v(vdda) v(vclk) v(fbb_probe) v(window_probe)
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
