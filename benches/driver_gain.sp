gosweave driver gain from the core at full baseband
.param flo=250e6
.param fbb={flo/16}
.param fout={flo + fbb}
.param voc=0.079
.param settle=60n

* Core drive
* With lo7, lo0, lo1 and lo2 high, sum_p reaches bb_ip through 17 units, bb_qp through 12
* and bb_qn through 5, and sum_n the complements. Driving bb_ip and bb_qp with +v and
* bb_in and bb_qn with -v leaves 24/34 of v open-circuit on each sum node, from R_u/34.
.param amp={voc*34/24}

.include benches/offcore.inc

* Supplies
vdda vdda 0 {vdd}
vdrv vdrv 0 {vdd}

* Bias, with its other outputs returned to vdda
xbias vdda ib_drv ib_bip ib_bin ib_bqp ib_bqn vdda 0 bias
vret_ip ib_bip vdda 0
vret_in ib_bin vdda 0
vret_qp ib_bqp vdda 0
vret_qn ib_bqn vdda 0

* Static LO state
vlo0 lo0 0 {vclk}
vlo1 lo1 0 {vclk}
vlo2 lo2 0 {vclk}
vlo7 lo7 0 {vclk}
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0

* Baseband nodes, stiff as from the buffers, carrying the output tone
vbb_ip bb_ip 0 dc 0.35 ac {amp} sin(0.35 {amp} {fout})
vbb_in bb_in 0 dc 0.35 ac {amp} 180 sin(0.35 {-amp} {fout})
vbb_qp bb_qp 0 dc 0.35 ac {amp} sin(0.35 {amp} {fout})
vbb_qn bb_qn 0 dc 0.35 ac {amp} 180 sin(0.35 {-amp} {fout})

xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n 0 core
xdriver sum_p sum_n rfout vdda ib_drv vdrv 0 driver
xoffcore rfout load 0 offcore

* Record values for .control
vprobe_fout fout_probe 0 {fout}
vprobe_flo flo_probe 0 {flo}
vprobe_fbb fbb_probe 0 {fbb}
vprobe_voc voc_probe 0 {voc}
vprobe_settle settle_probe 0 {settle}

.control
set num_threads=1
op
let fout_value = v(fout_probe)
let f3_value = 3*v(flo_probe) - v(fbb_probe)
let f5_value = 5*v(flo_probe) + v(fbb_probe)
let voc_value = v(voc_probe)
let settle_value = v(settle_probe)
let tstop_value = settle_value + 16/fout_value
set fout = "$&fout_value"
set f3 = "$&f3_value"
set f5 = "$&f5_value"
set voc = "$&voc_value"
set settle = "$&settle_value"
set tstop = "$&tstop_value"

* Match transfer at LO+fbb, 3LO-fbb and 5LO+fbb for equal drive
ac lin 1 $fout $fout
let r1 = mag(v(rfout))
set rfout_lo = "$&r1"
ac lin 1 $f3 $f3
let r3 = mag(v(rfout))
set rfout_3lo = "$&r3"
ac lin 1 $f5 $f5
let r5 = mag(v(rfout))
set rfout_5lo = "$&r5"

* Large-signal tone, read over 16 periods after the settle
save v(rfout) v(load) i(vdrv) v(vdrv) v(xdriver.vdi)
tran 10p $tstop $settle 10p
let f0 = $fout
let period16 = 16/f0
let rc = v(rfout)*cos(2*pi*f0*time)
let rs = v(rfout)*sin(2*pi*f0*time)
let lc = v(load)*cos(2*pi*f0*time)
let ls = v(load)*sin(2*pi*f0*time)
meas tran rfout_c integ rc from=$settle to=$tstop
meas tran rfout_s integ rs from=$settle to=$tstop
meas tran load_c integ lc from=$settle to=$tstop
meas tran load_s integ ls from=$settle to=$tstop
meas tran rfout_avg avg v(rfout) from=$settle to=$tstop
meas tran idrv_avg avg i(vdrv) from=$settle to=$tstop
meas tran vdi_avg avg v(xdriver.vdi) from=$settle to=$tstop

* Figures
let rfout_pk = 2/period16*sqrt(rfout_c^2 + rfout_s^2)
let load_pk = 2/period16*sqrt(load_c^2 + load_s^2)
let gain_db = 20*log10(rfout_pk/$voc)
let ac_gain_db = 20*log10($rfout_lo/$voc)
let pout_dbm = 10*log10(load_pk^2/(2*50)/1e-3)
let rfout_dc_mv = rfout_avg*1e3
let idrv_ma = -idrv_avg*1e3
let header_vsd_mv = (v(vdrv)[0] - vdi_avg)*1e3
let rfout_3lo_db = 20*log10($rfout_3lo/$rfout_lo)
let rfout_5lo_db = 20*log10($rfout_5lo/$rfout_lo)
echo "gain_db = $&gain_db"
echo "ac_gain_db = $&ac_gain_db"
echo "pout_dbm = $&pout_dbm"
echo "rfout_dc_mv = $&rfout_dc_mv"
echo "idrv_ma = $&idrv_ma"
echo "header_vsd_mv = $&header_vsd_mv"
echo "rfout_3lo_db = $&rfout_3lo_db"
echo "rfout_5lo_db = $&rfout_5lo_db"
.endc
.end
