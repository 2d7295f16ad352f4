Eight-phase LO path, power-down leakage
.param tsettle=100n
.param tavg=200n

.include spice/johnson.spice

* Supplies, one source each
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Clock stopped at its common mode
vclk_p clk_p_src 0 0.9
vclk_n clk_n_src 0 0.9
rclk_p clk_p_src clk_p 50
rclk_n clk_n_src clk_n 50

* bias_en and cnt_run held low
ven en_src 0 0
ren en_src en 50

* Clock buffer, counter and drivers
xclkbuf clk_p clk_n en ck vdda 0 clkbuf
xcounter ck en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda 0 johnson
xlodrv0 ph4 en 0 lo0 vclk 0 lodrv
xlodrv1 ph5 en 0 lo1 vclk 0 lodrv
xlodrv2 ph6 en 0 lo2 vclk 0 lodrv
xlodrv3 ph7 en 0 lo3 vclk 0 lodrv
xlodrv4 ph0 en vdda lo4 vclk 0 lodrv
xlodrv5 ph1 en vdda lo5 vclk 0 lodrv
xlodrv6 ph2 en vdda lo6 vclk 0 lodrv
xlodrv7 ph3 en vdda lo7 vclk 0 lodrv

* Core as the drivers' load, baseband and sum nodes at 0.35 V
xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n 0 core
vcm cm 0 0.35
rbb_ip cm bb_ip 200
rbb_in cm bb_in 200
rbb_qp cm bb_qp 200
rbb_qn cm bb_qn 200
rsum_p cm sum_p 200
rsum_n cm sum_n 200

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

* Record values for .control
vts ts_probe 0 {tsettle}
vta ta_probe 0 {tavg}

.tran 100p {tsettle + tavg} 0 1n

.control
set num_threads=1
save i(vdda) i(vclk) v(ck) v(ph0) v(ph4) v(lo0) v(lo4) v(ts_probe) v(ta_probe)
run

* Average each supply after the start-up transient has settled
let t1 = v(ts_probe)[0]
let t2 = t1 + v(ta_probe)[0]
meas tran idda avg i(vdda) from=$&t1 to=$&t2
meas tran iclk avg i(vclk) from=$&t1 to=$&t2
meas tran vck find v(ck) at=$&t2
meas tran vph0 find v(ph0) at=$&t2
meas tran vph4 find v(ph4) at=$&t2
meas tran vlo0 find v(lo0) at=$&t2
meas tran vlo4 find v(lo4) at=$&t2
let ivdda_ua = -idda*1e6
let ivclk_ua = -iclk*1e6
let ipd_ua = ivdda_ua + ivclk_ua
echo "ivdda_ua = $&ivdda_ua"
echo "ivclk_ua = $&ivclk_ua"
echo "ipd_ua = $&ipd_ua"
echo "ck_v = $&vck"
echo "ph0_v = $&vph0"
echo "ph4_v = $&vph4"
echo "lo0_v = $&vlo0"
echo "lo4_v = $&vlo4"
.endc
.end
