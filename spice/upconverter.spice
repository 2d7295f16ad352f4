* Upconverter analog top level

.subckt upconverter clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout bias_en cnt_run buf_en drv_en vdda vclk vss

* Bias
xbias bias_en ib_drv ib_bip ib_bin ib_bqp ib_bqn vdda vss bias

* Eight-phase generator
xclkbuf clk_p clk_n bias_en ck vdda vss clkbuf
xcounter ck cnt_run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda vss johnson

* LO drivers
* Each driver inverts, so lo_k is taken from the opposite phase ph_(k+4). The drivers
* of lo4 to lo7 take ph0 to ph3, which rest low in reset, so their gate preset is on.
xlodrv0 ph4 cnt_run vss lo0 vclk vss lodrv
xlodrv1 ph5 cnt_run vss lo1 vclk vss lodrv
xlodrv2 ph6 cnt_run vss lo2 vclk vss lodrv
xlodrv3 ph7 cnt_run vss lo3 vclk vss lodrv
xlodrv4 ph0 cnt_run vdda lo4 vclk vss lodrv
xlodrv5 ph1 cnt_run vdda lo5 vclk vss lodrv
xlodrv6 ph2 cnt_run vdda lo6 vclk vss lodrv
xlodrv7 ph3 cnt_run vdda lo7 vclk vss lodrv

* Baseband buffers, each a follower
xbuf_ip bbi_p bb_ip bb_ip buf_en ib_bip vdda vss bbbuf
xbuf_in bbi_n bb_in bb_in buf_en ib_bin vdda vss bbbuf
xbuf_qp bbq_p bb_qp bb_qp buf_en ib_bqp vdda vss bbbuf
xbuf_qn bbq_n bb_qn bb_qn buf_en ib_bqn vdda vss bbbuf

* Weighted core and output driver
xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n vss core
xdriver sum_p sum_n rfout drv_en ib_drv vdda vss driver

* Wire load estimates between blocks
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
cw_rfout rfout vss 50f

.ends upconverter
