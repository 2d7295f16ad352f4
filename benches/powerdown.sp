gosweave power-down current, clocks stopped
.include spice/gosweave.spice
.include spice/upconverter.spice
.include spice/johnson.spice
.include benches/offcore.inc
.include benches/sources.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Power-down held, clocks stopped at their idle levels
vpd pd_src 0 {vdd}
rpd pd_src pd 50
vseq_clk seq_clk_src 0 0
rseq_clk seq_clk_src seq_clk 50
vclk_p clk_p_src 0 0.9
vclk_n clk_n_src 0 0.9
rclk_p clk_p_src clk_p 50
rclk_n clk_n_src clk_n 50
xdac_ip bbi_p dac level=0.35
xdac_in bbi_n dac level=0.35
xdac_qp bbq_p dac level=0.35
xdac_qn bbq_n dac level=0.35

xdut clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout pd seq_clk ready vdda vclk 0 gosweave
xoffcore rfout load 0 offcore
cready ready 0 10f

.tran 100p 300n 0 1n

.control
set num_threads=1
save i(vdda) i(vclk)
run

* Average over the last 200 ns, after any start-up transient of the operating point
meas tran idda avg i(vdda) from=100n to=300n
meas tran iclk avg i(vclk) from=100n to=300n
let ivdda_ua = -idda*1e6
let ivclk_ua = -iclk*1e6
let ipd_ua = ivdda_ua + ivclk_ua
echo "ivdda_ua = $&ivdda_ua"
echo "ivclk_ua = $&ivclk_ua"
echo "ipd_ua = $&ipd_ua"
.endc
.end
