gosweave core current, driven by the real LO path
.param flo=250e6
.param fbb={flo/16}
.param settle=100n
.param bb_cm=0.35
.param bb_pk=0.15

.include spice/johnson.spice
.include spice/driver.spice
.include spice/bias.spice
.include benches/offcore.inc
.include benches/sources.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Clock at eight times LO
xclock clk_p clk_n clock_source freq={8*flo}

* Clock buffer, counter and LO drivers, running from the start
xclkbuf clk_p clk_n vdda ck vdda 0 clkbuf
xcounter ck vdda ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda 0 johnson
xlodrv0 ph4 vdda 0 lo0 vclk 0 lodrv
xlodrv1 ph5 vdda 0 lo1 vclk 0 lodrv
xlodrv2 ph6 vdda 0 lo2 vclk 0 lodrv
xlodrv3 ph7 vdda 0 lo3 vclk 0 lodrv
xlodrv4 ph0 vdda vdda lo4 vclk 0 lodrv
xlodrv5 ph1 vdda vdda lo5 vclk 0 lodrv
xlodrv6 ph2 vdda vdda lo6 vclk 0 lodrv
xlodrv7 ph3 vdda vdda lo7 vclk 0 lodrv

* Wire load estimates, as in the upconverter
cw_ck ck 0 15f
cw_ph0 ph0 0 10f
cw_ph1 ph1 0 10f
cw_ph2 ph2 0 10f
cw_ph3 ph3 0 10f
cw_ph4 ph4 0 10f
cw_ph5 ph5 0 10f
cw_ph6 ph6 0 10f
cw_ph7 ph7 0 10f
cw_lo0 lo0 0 30f
cw_lo1 lo1 0 30f
cw_lo2 lo2 0 30f
cw_lo3 lo3 0 30f
cw_lo4 lo4 0 30f
cw_lo5 lo5 0 30f
cw_lo6 lo6 0 30f
cw_lo7 lo7 0 30f

.include benches/core_load.inc

.tran 1p {settle + 1/fbb} {settle - 1n} 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfout) v(load) i(vsense_p) i(vsense_n) v(fbb_probe)
run

* Hand the window to the harmonic read-out
let fbb = v(fbb_probe)[0]
let core_i = (i(vsense_p) - i(vsense_n))/2
echo "fbb_hz = $&fbb" > wave_info.txt
wrdata wave.dat v(rfout) v(load) core_i
.endc
.end
