Baseband buffer input sweep and tone with the core and driver load
.include benches/sources.inc
.include benches/offcore.inc
.param fbb=15.625e6
.param flo=250e6

* Supplies, the I buffers on their own source for their current
vdda vdda 0 {vdd}
vdda_i vdda_i 0 {vdd}
vclk vclk 0 {vclk}
vfbb fbb_probe 0 {fbb}

* DAC through 1 kohm, I pair antiphase so one side reaches 0.20 V as the other reaches 0.50 V
vdac_ip dac_ip 0 dc 0.35 sin(0.35 0.15 {fbb} 0 0 90)
rdac_ip dac_ip bbi_p 1k
bdac_in dac_in 0 v=0.7-v(dac_ip)
rdac_in dac_in bbi_n 1k
xdac_qp bbq_p dac level=0.35 peak=0.15 freq={fbb} phase=0
xdac_qn bbq_n dac level=0.35 peak=0.15 freq={fbb} phase=180

* Bias, buffers and core with the LO held on lo0 to lo3
xbias vdda ib_drv ib_ip ib_in ib_qp ib_qn vdda 0 bias
xbuf_ip bbi_p bb_ip bb_ip vdda_i ib_ip vdda_i 0 bbbuf
xbuf_in bbi_n bb_in bb_in vdda_i ib_in vdda_i 0 bbbuf
xbuf_qp bbq_p bb_qp bb_qp vdda ib_qp vdda 0 bbbuf
xbuf_qn bbq_n bb_qn bb_qn vdda ib_qn vdda 0 bbbuf
xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n 0 core
rlo0 lo0 vclk 50
rlo1 lo1 vclk 50
rlo2 lo2 vclk 50
rlo3 lo3 vclk 50
rlo4 lo4 0 50
rlo5 lo5 0 50
rlo6 lo6 0 50
rlo7 lo7 0 50

* Driver, enabled, into the off-core network
* The sum nodes take their DC level from the buffers through the core, as they do on
* the chip, since Cc and Cd block DC.
xdriver sum_p sum_n rfout vdda ib_drv vdda 0 driver
xoffcore rfout load 0 offcore fc={flo}

.control
set num_threads=1

* Take the idle power of one buffer at mid-range
op
let power_mw = -v(vdda_i)*i(vdda_i)/2*1e3
echo "power_mw = $&power_mw"

* Sweep the I pair over the input range
save v(dac_ip) v(dac_in) v(bb_ip) v(bb_in) v(xbuf_ip.vbuf) v(xbuf_in.vbuf) v(xbuf_ip.tail) v(xbuf_in.tail) @m.xbuf_ip.xtail.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbuf_ip.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xbuf_in.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vdac_ip 0.2 0.5 0.005
let last = length(v(dac_ip)) - 1
if last ne 60
  echo "buffer_sweep: error: the input sweep did not finish, no figure printed"
  quit 1
end

* Read the tail at its worst point and the follower error at both ends
let vds_ip = v(xbuf_ip.vbuf) - v(xbuf_ip.tail)
let vds_in = v(xbuf_in.vbuf) - v(xbuf_in.tail)
let margin_ip = vds_ip - abs(@m.xbuf_ip.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_in = vds_in - abs(@m.xbuf_in.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let tail_vds_min_mv = vecmin(vds_ip)*1e3
if vecmin(vds_in) lt vecmin(vds_ip)
  let tail_vds_min_mv = vecmin(vds_in)*1e3
end
let tail_margin_mv = vecmin(margin_ip)*1e3
if vecmin(margin_in) lt vecmin(margin_ip)
  let tail_margin_mv = vecmin(margin_in)*1e3
end
let pair_current_ua = vecmin(abs(@m.xbuf_ip.xtail.msky130_fd_pr__pfet_01v8_lvt[id]))*1e6
let error_ip = (v(bb_ip) - v(dac_ip))*1e3
let error_in = (v(bb_in) - v(dac_in))*1e3
let error_020_mv = error_ip[0]
let error_050_mv = error_ip[last]
let error_020_n_mv = error_in[last]
let error_050_n_mv = error_in[0]
echo "tail_vds_min_mv = $&tail_vds_min_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_current_ua = $&pair_current_ua"
echo "error_020_mv = $&error_020_mv"
echo "error_050_mv = $&error_050_mv"
echo "error_020_n_mv = $&error_020_n_mv"
echo "error_050_n_mv = $&error_050_n_mv"

* Run the tone and keep two whole periods on a uniform grid
option reltol=1e-4
option interp
save v(bb_ip) v(bb_in) v(fbb_probe)
tran 50p 192n 64n 50p
let fbb = v(fbb_probe)[0]
let n = length(time) - 1
if abs(time[n] - 192e-9) gt 1e-12
  echo "buffer_sweep: error: the tone run did not reach its end, no figure printed"
  quit 1
end
let t = time[0,n]
let vo = v(bb_ip)[0,n]
let h = vector(5)
let k = 1
while k le 5
  let c = mean(vo*cos(2*pi*k*fbb*t))
  let s = mean(vo*sin(2*pi*k*fbb*t))
  let h[k-1] = 2*sqrt(c*c + s*s)
  let k = k + 1
end
let hd2_db = 20*log10(h[1]/h[0])
let hd3_db = 20*log10(h[2]/h[0])
let thd_db = 10*log10((h[1]^2 + h[2]^2 + h[3]^2 + h[4]^2)/h[0]^2)
let tone_mv = h[0]*1e3
echo "tone_mv = $&tone_mv"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
echo "thd_db = $&thd_db"

* Repeat on the differential output, where even orders cancel
let vo = (v(bb_ip) - v(bb_in))[0,n]
let h = vector(5)
let k = 1
while k le 5
  let c = mean(vo*cos(2*pi*k*fbb*t))
  let s = mean(vo*sin(2*pi*k*fbb*t))
  let h[k-1] = 2*sqrt(c*c + s*s)
  let k = k + 1
end
let diff_hd2_db = 20*log10(h[1]/h[0])
let diff_hd3_db = 20*log10(h[2]/h[0])
let diff_thd_db = 10*log10((h[1]^2 + h[2]^2 + h[3]^2 + h[4]^2)/h[0]^2)
let diff_tone_mv = h[0]*1e3
echo "diff_tone_mv = $&diff_tone_mv"
echo "diff_hd2_db = $&diff_hd2_db"
echo "diff_hd3_db = $&diff_hd3_db"
echo "diff_thd_db = $&diff_thd_db"
.endc
.end
