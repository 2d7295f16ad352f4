gosweave driver loop gain, broken inside Rf
.param flo=250e6

.include benches/offcore.inc
.include benches/sources.inc

* Supplies
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* Bias for the driver and the four buffers
xbias vdda ib_drv ib_bip ib_bin ib_bqp ib_bqn vdda 0 bias

* Static LO state
vlo0 lo0 0 {vclk}
vlo1 lo1 0 {vclk}
vlo2 lo2 0 {vclk}
vlo7 lo7 0 {vclk}
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0

* Baseband buffers, enabled, fed from the DAC at the common mode
xdac_ip bbi_p dac level=0.35
xdac_in bbi_n dac level=0.35
xdac_qp bbq_p dac level=0.35
xdac_qn bbq_n dac level=0.35
xbuf_ip bbi_p bb_ip bb_ip vdda ib_bip vdda 0 bbbuf
xbuf_in bbi_n bb_in bb_in vdda ib_bin vdda 0 bbbuf
xbuf_qp bbq_p bb_qp bb_qp vdda ib_bqp vdda 0 bbbuf
xbuf_qn bbq_n bb_qn bb_qn vdda ib_bqn vdda 0 bbbuf

xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n 0 core
xdriver sum_p sum_n rfout vdda ib_drv vdrv 0 driver
xoffcore rfout load 0 offcore

* Loop break at the head of Rf
* The head of the feedback resistor is opened in .control and rebuilt here from its own
* value, with Tian's voltage and current injection at the gap. The body side drives the
* inverter gate.
rhead_copy rfout fb_return 1
vbreak fb_return xdriver.xrf.rb dc 0 ac 1
iinject 0 fb_return dc 0 ac 0

* Record values for .control
vprobe_flo flo_probe 0 {flo}

.control
set num_threads=1

* Move the head of Rf into the bench
op
let head_value = @r.xdriver.xrf.rhead[resistance]
let flo_value = v(flo_probe)
set head = "$&head_value"
set flo = "$&flo_value"
alter rhead_copy resistance = $head
alter @r.xdriver.xrf.rhead[resistance] = 1e15

* Voltage injection, then current injection
ac dec 40 10k 10g
alter vbreak acmag = 0
alter iinject acmag = 1
ac dec 40 10k 10g

* Return ratio
let loop = -1/(1 - 1/(2*(ac1.i(vbreak)*ac2.v(fb_return) - ac1.v(fb_return)*ac2.i(vbreak)) + ac1.v(fb_return) + ac2.i(vbreak)))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
settype decibel loop_db

* Preset every measure out of range, so a missed event is seen
* A failed meas keeps the old value of its vector.
let ugf = -1
let phase_at_ugf = -1000
let loop_gain_db_250mhz = -1000
let loop_gain_db_low = -1000
meas ac ugf when loop_db=0 fall=last
if ugf le 0
  echo "driver_loop: error: unity-gain crossing not found, no margin printed"
  quit 1
end
meas ac phase_at_ugf find loop_deg at=ugf
meas ac loop_gain_db_250mhz find loop_db at=$flo
meas ac loop_gain_db_low find loop_db at=10k
if (phase_at_ugf lt -900) or (loop_gain_db_250mhz lt -900) or (loop_gain_db_low lt -900)
  echo "driver_loop: error: a loop figure was not read, none printed"
  quit 1
end

* Figures
let ugf_mhz = ugf/1e6
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_gain_db_250mhz = $&loop_gain_db_250mhz"
echo "loop_gain_db_low = $&loop_gain_db_low"
echo "rf_head_ohm = $head"
.endc
.end
