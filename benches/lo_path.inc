* LO path and its core load for the LO benches

* Clock source, clock buffer, counter, LO drivers and wire loads, as in the upconverter
* The clock buffer has a supply pin of its own, so a bench can split off its power. The
* clock idles at its common mode until delay.
.subckt lo_path buf_en run ck ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdda_ck vdda vclk vss params: freq=250e6 delay=0
xclock clk_p clk_n clock_source freq={8*freq} delay={delay}
xclkbuf clk_p clk_n buf_en ck vdda_ck vss clkbuf
xcounter ck run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda vss johnson
xlodrv0 ph4 run vss lo0 vclk vss lodrv
xlodrv1 ph5 run vss lo1 vclk vss lodrv
xlodrv2 ph6 run vss lo2 vclk vss lodrv
xlodrv3 ph7 run vss lo3 vclk vss lodrv
xlodrv4 ph0 run vdda lo4 vclk vss lodrv
xlodrv5 ph1 run vdda lo5 vclk vss lodrv
xlodrv6 ph2 run vdda lo6 vclk vss lodrv
xlodrv7 ph3 run vdda lo7 vclk vss lodrv

* Wire load estimates
cw_ck ck vss 15f
cw_ph0 ph0 vss 10f
cw_ph1 ph1 vss 10f
cw_ph2 ph2 vss 10f
cw_ph3 ph3 vss 10f
cw_ph4 ph4 vss 10f
cw_ph5 ph5 vss 10f
cw_ph6 ph6 vss 10f
cw_ph7 ph7 vss 10f
cw_lo0 lo0 vss 30f
cw_lo1 lo1 vss 30f
cw_lo2 lo2 vss 30f
cw_lo3 lo3 vss 30f
cw_lo4 lo4 vss 30f
cw_lo5 lo5 vss 30f
cw_lo6 lo6 vss 30f
cw_lo7 lo7 vss 30f
.ends lo_path

* Core as the LO drivers' load, baseband and sum nodes held at 0.35 V through 200 ohm
.subckt lo_load lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vss
xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n vss core
vcm cm vss 0.35
rbb_ip cm bb_ip 200
rbb_in cm bb_in 200
rbb_qp cm bb_qp 200
rbb_qn cm bb_qn 200
rsum_p cm sum_p 200
rsum_n cm sum_n 200
.ends lo_load
