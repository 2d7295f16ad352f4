gosweave output noise estimate from .noise with static LO states
.param flo=250e6
.param bb_cm=0.35

* This is an estimate. ngspice has no periodic noise analysis and its devices are silent
* in transient, so the LO is held in each static state of the Johnson sequence in turn and
* .noise is run at the load. Noise folded by the switching LO is not included, and the
* figures are not the noise of the switching circuit.

.include benches/offcore.inc

* Supplies
vdda vdda 0 {vdd}

* Baseband DAC at its DC level through 1 kohm
* The input sources of the .noise runs carry an AC value, because without one ngspice
* aborts .noise with a convergence error.
vdac_ip dac_ip 0 dc {bb_cm} ac 1
vdac_in dac_in 0 {bb_cm}
vdac_qp dac_qp 0 {bb_cm}
vdac_qn dac_qn 0 {bb_cm}
rdac_ip dac_ip bbi_p 1k
rdac_in dac_in bbi_n 1k
rdac_qp dac_qp bbq_p 1k
rdac_qn dac_qn bbq_n 1k

* Bias and baseband buffers, enabled
xbias vdda ib_drv ib_bip ib_bin ib_bqp ib_bqn vdda 0 bias
xbuf_ip bbi_p bb_ip bb_ip vdda ib_bip vdda 0 bbbuf
xbuf_in bbi_n bb_in bb_in vdda ib_bin vdda 0 bbbuf
xbuf_qp bbq_p bb_qp bb_qp vdda ib_bqp vdda 0 bbbuf
xbuf_qn bbq_n bb_qn bb_qn vdda ib_bqn vdda 0 bbbuf

* Static LO in the first state, set anew for each state
* State N has lo[N] to lo[N+3] (modulo 8) at vclk and the other four phases at 0.
vlo0 lo0 0 {vclk}
vlo1 lo1 0 {vclk}
vlo2 lo2 0 {vclk}
vlo3 lo3 0 {vclk}
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0

* Core, driver and off-core network
xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n 0 core
xdriver sum_p sum_n rfout vdda ib_drv vdda 0 driver
cw_rfout rfout 0 50f
xoffcore rfout load 0 offcore fc={flo}

* One res_high_po unit alone, for the resistor noise check
irc 0 rcheck dc 1u ac 1
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po w=1.41 l=25

* Record values for the control section
vclk_probe vclk_probe 0 {vclk}
vflo_probe flo_probe 0 {flo}
btemp temp_probe 0 v=temper

.control
set num_threads=1

* Read the corner and the resistor's value
op
let vclk_level = v(vclk_probe)
let flo_hz = v(flo_probe)
let temp_k = v(temp_probe) + 273.15
let r_unit = v(rcheck)/1u
let band_start = flo_hz - 10e6
let band_stop = flo_hz + 10e6
set vclk_level = "$&vclk_level"
set flo_hz = "$&flo_hz"
set temp_k = "$&temp_k"
set r_unit = "$&r_unit"
set band_start = "$&band_start"
set band_stop = "$&band_stop"

* Keep results in the const plot, which destroy all leaves in place
* Each .noise run starts from no plots, so that a failed run cannot leave an
* earlier result to be read as its own.
destroy all
setplot const
let spot_list = vector(8)*0
let band_list = vector(8)*0

* Check that the poly resistor makes thermal noise
* Read at 1 MHz, well below the pole of its own parasitic capacitance.
noise v(rcheck) irc lin 2 1e6 2e6
strcmp missing $curplot noise2
if $missing ne 0
  echo "noise: error: the resistor check's .noise run made no result"
  quit 1
end
let res_density = noise1.onoise_spectrum[0]
let res_ratio = res_density^2/(4*boltz*$temp_k*$r_unit)
if res_ratio lt 0.5
  echo "noise: error: res_high_po noise is below half of 4kTR, so the resistors are silent in .noise"
  quit 1
end
if res_ratio gt 2
  echo "noise: error: res_high_po noise is over twice 4kTR"
  quit 1
end
set res_nv = "$&res_density"
set res_ratio = "$&res_ratio"
echo "noise: resistor check passed, $res_ratio of 4kTR"

* Run .noise at the load for each static LO state
* 21 points over 20 MHz put the carrier exactly on the middle point.
foreach state 0 1 2 3 4 5 6 7
  destroy all
  foreach phase 0 1 2 3 4 5 6 7
    let distance = $phase - $state + 8
    let distance = distance - 8*floor(distance/8)
    let level = $vclk_level*(distance lt 4)
    set level = "$&level"
    alter vlo$phase dc = $level
  end
  noise v(load) vdac_ip lin 21 $band_start $band_stop
  strcmp missing $curplot noise2
  if $missing ne 0
    echo "noise: error: .noise made no result in LO state $state"
    quit 1
  end
  if abs(noise1.frequency[10] - $flo_hz) gt 1
    echo "noise: error: the middle point of the sweep is not the carrier"
    quit 1
  end
  let spot_list[$state] = noise1.onoise_spectrum[10]
  let band_list[$state] = noise2.onoise_total
  echo "noise: LO state $state done"
end

* Figures for each state, and the worst of the eight
setplot const
if vecmin(spot_list) le 0
  echo "noise: error: a state has no output noise"
  quit 1
end
let spot_nv_list = spot_list*1e9
let spot_dbm_list = 10*log10(spot_list^2/50/1e-3)
let band_uv_list = band_list*1e6
let band_dbm_list = 10*log10(band_list^2/50/1e-3)
let res_nv = $res_nv*1e9
echo "res_unit_ohm = $r_unit"
echo "res_noise_nv_rthz = $&res_nv"
echo "res_noise_ratio = $res_ratio"
echo "noise_band_mhz = 20"
foreach state 0 1 2 3 4 5 6 7
  let spot_nv = spot_nv_list[$state]
  let spot_dbm = spot_dbm_list[$state]
  let band_uv = band_uv_list[$state]
  let band_dbm = band_dbm_list[$state]
  echo "noise_nv_rthz_s$state = $&spot_nv"
  echo "noise_dbm_hz_s$state = $&spot_dbm"
  echo "noise_uv_rms_s$state = $&band_uv"
  echo "noise_dbm_band_s$state = $&band_dbm"
end
let spot_nv = vecmax(spot_nv_list)
let spot_dbm = vecmax(spot_dbm_list)
let band_uv = vecmax(band_uv_list)
let band_dbm = vecmax(band_dbm_list)
echo "noise_nv_rthz_max = $&spot_nv"
echo "noise_dbm_hz_max = $&spot_dbm"
echo "noise_uv_rms_max = $&band_uv"
echo "noise_dbm_band_max = $&band_dbm"
.endc
.end
