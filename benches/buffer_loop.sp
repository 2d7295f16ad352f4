Baseband buffer loop gain with the core and driver load
.param flo=250e6
.include benches/sources.inc
.include benches/offcore.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Each case has its own bias, four buffers, the core with the LO held on lo0 to lo3,
* and the enabled driver into its own off-core network.
* The loop of xbuf_ip is broken at its inverting input by vinj, with DC closed.
* Only a gate loads vinj, so voltage injection alone gives the loop gain.
* The sum nodes take their DC level from the buffers through the core, as they do on
* the chip, since Cc and Cd block DC.

* Top of the input range, I pair at 0.50 and 0.20 V
xbias_t vdda ib_drv_t ib_ip_t ib_in_t ib_qp_t ib_qn_t vdda 0 bias
xdac_ip_t bbi_p_t dac level=0.50
xdac_in_t bbi_n_t dac level=0.20
xdac_qp_t bbq_p_t dac level=0.35
xdac_qn_t bbq_n_t dac level=0.35
xbuf_ip_t bbi_p_t inj_t out_t vdda ib_ip_t vdda 0 bbbuf
xbuf_in_t bbi_n_t bb_in_t bb_in_t vdda ib_in_t vdda 0 bbbuf
xbuf_qp_t bbq_p_t bb_qp_t bb_qp_t vdda ib_qp_t vdda 0 bbbuf
xbuf_qn_t bbq_n_t bb_qn_t bb_qn_t vdda ib_qn_t vdda 0 bbbuf
vm_t out_t bb_ip_t 0
vinj_t inj_t bb_ip_t dc 0 ac 1
xcore_t lo0_t lo1_t lo2_t lo3_t lo4_t lo5_t lo6_t lo7_t bb_ip_t bb_in_t bb_qp_t bb_qn_t sum_p_t sum_n_t 0 core
rlo0_t lo0_t vclk 50
rlo1_t lo1_t vclk 50
rlo2_t lo2_t vclk 50
rlo3_t lo3_t vclk 50
rlo4_t lo4_t 0 50
rlo5_t lo5_t 0 50
rlo6_t lo6_t 0 50
rlo7_t lo7_t 0 50
xdriver_t sum_p_t sum_n_t rfout_t vdda ib_drv_t vdda 0 driver
xoffcore_t rfout_t load_t 0 offcore fc={flo}

* Middle of the input range, all inputs at 0.35 V
xbias_m vdda ib_drv_m ib_ip_m ib_in_m ib_qp_m ib_qn_m vdda 0 bias
xdac_ip_m bbi_p_m dac level=0.35
xdac_in_m bbi_n_m dac level=0.35
xdac_qp_m bbq_p_m dac level=0.35
xdac_qn_m bbq_n_m dac level=0.35
xbuf_ip_m bbi_p_m inj_m out_m vdda ib_ip_m vdda 0 bbbuf
xbuf_in_m bbi_n_m bb_in_m bb_in_m vdda ib_in_m vdda 0 bbbuf
xbuf_qp_m bbq_p_m bb_qp_m bb_qp_m vdda ib_qp_m vdda 0 bbbuf
xbuf_qn_m bbq_n_m bb_qn_m bb_qn_m vdda ib_qn_m vdda 0 bbbuf
vm_m out_m bb_ip_m 0
vinj_m inj_m bb_ip_m dc 0 ac 1
iinj_m 0 bb_ip_m dc 0 ac 0
xcore_m lo0_m lo1_m lo2_m lo3_m lo4_m lo5_m lo6_m lo7_m bb_ip_m bb_in_m bb_qp_m bb_qn_m sum_p_m sum_n_m 0 core
rlo0_m lo0_m vclk 50
rlo1_m lo1_m vclk 50
rlo2_m lo2_m vclk 50
rlo3_m lo3_m vclk 50
rlo4_m lo4_m 0 50
rlo5_m lo5_m 0 50
rlo6_m lo6_m 0 50
rlo7_m lo7_m 0 50
xdriver_m sum_p_m sum_n_m rfout_m vdda ib_drv_m vdda 0 driver
xoffcore_m rfout_m load_m 0 offcore fc={flo}

.control
set num_threads=1
save v(bb_ip_t) v(inj_t) v(bb_ip_m) v(inj_m) v(bbi_p_t) v(bbi_p_m) i(vm_m)

* Read the follower offsets
op
let err_t_mv = (v(bb_ip_t) - v(bbi_p_t))*1e3
let err_m_mv = (v(bb_ip_m) - v(bbi_p_m))*1e3
echo "offset_top_mv = $&err_t_mv"
echo "offset_mid_mv = $&err_m_mv"

* Find the crossover and the margin of both cases
ac dec 40 1 10e9
let tt = -v(bb_ip_t)/v(inj_t)
let tm = -v(bb_ip_m)/v(inj_m)
let gt = db(tt)
let gm = db(tm)
let pt = 180 + 180/pi*cph(tt)
let pm = 180 + 180/pi*cph(tm)

* Preset every measure out of range, so a missed event is seen
* A failed meas keeps the old value of its vector.
let ugf_t = -1
let ugf_m = -1
let pm_t = -1000
let pm_m = -1000
meas ac ugf_t when gt=0 fall=1
meas ac ugf_m when gm=0 fall=1
if (ugf_t le 0) or (ugf_m le 0)
  echo "buffer_loop: error: unity-gain crossing not found, no margin printed"
  quit 1
end
meas ac pm_t find pt at=ugf_t
meas ac pm_m find pm at=ugf_m
if (pm_t lt -900) or (pm_m lt -900)
  echo "buffer_loop: error: phase at the crossing not read, no margin printed"
  quit 1
end

* Keep the worse case
let pm_deg = pm_t
let ugf_mhz = ugf_t/1e6
if pm_m lt pm_t
  let pm_deg = pm_m
  let ugf_mhz = ugf_m/1e6
end
let dc_gain_db = gt[0]
if gm[0] lt gt[0]
  let dc_gain_db = gm[0]
end
let pm_top_deg = pm_t
let pm_mid_deg = pm_m
let ugf_top_mhz = ugf_t/1e6
let ugf_mid_mhz = ugf_m/1e6
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_top_deg = $&pm_top_deg"
echo "pm_mid_deg = $&pm_mid_deg"
echo "ugf_top_mhz = $&ugf_top_mhz"
echo "ugf_mid_mhz = $&ugf_mid_mhz"

* Output impedance of the closed follower at LO, 3 LO and 5 LO
alter @vinj_m[acmag] = 0
alter @iinj_m[acmag] = 1
ac lin 5 250e6 1250e6
let zbuf = v(bb_ip_m)/i(vm_m)
let zout250_ohm = abs(zbuf[0])
let zout750_ohm = abs(zbuf[2])
let zout1250_ohm = abs(zbuf[4])
echo "zout250_ohm = $&zout250_ohm"
echo "zout750_ohm = $&zout750_ohm"
echo "zout1250_ohm = $&zout1250_ohm"
.endc
.end
