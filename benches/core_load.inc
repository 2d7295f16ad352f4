* Core surroundings for the core benches

* Stiff baseband, I = -cos and Q = sin for LO + fbb
* Each sine starts from the common mode, Q at time zero and I a quarter period later, so
* the operating point has the sum nodes at their running mean.
vbb_ip bbs_ip 0 sin({bb_cm} {bb_pk} {fbb} {0.25/fbb} 0 0)
vbb_in bbs_in 0 sin({bb_cm} {bb_pk} {fbb} {0.25/fbb} 0 180)
vbb_qp bbs_qp 0 sin({bb_cm} {bb_pk} {fbb} 0 0 0)
vbb_qn bbs_qn 0 sin({bb_cm} {bb_pk} {fbb} 0 0 180)
rbb_ip bbs_ip bb_ip 10
rbb_in bbs_in bb_in 10
rbb_qp bbs_qp bb_qp 10
rbb_qn bbs_qn bb_qn 10

* Core, sensed into the driver
xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn core_p core_n 0 core
vsense_p core_p sum_p 0
vsense_n core_n sum_n 0

* Driver with its bias, and the off-core network
xbias vdda ib_drv ib_bip ib_bin ib_bqp ib_bqn vdda 0 bias
xdriver sum_p sum_n rfout vdda ib_drv vdda 0 driver
xoffcore rfout load 0 offcore fc={flo}

* Record values for .control
vfbb fbb_probe 0 {fbb}
