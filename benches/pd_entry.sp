gosweave power-down entry and exit, driver device voltages
.param flo=100e6
.param entry=20n
.param hold=40n
.param seq_period=15.625n
.param edge=200p

.include spice/upconverter.spice
.include spice/johnson.spice
.include benches/offcore.inc
.include benches/sources.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Enables as the sequencer drives them, each through 1 kohm
* pd resets every flop at once, so all enables fall together at entry. On release,
* bias_en rises at once and the others follow on the earliest seq_clk edges the
* synchroniser allows (cnt_run after 3, buf_en and drv_en after 4 periods).
.param release={entry + hold}
.param run_at={release + 3*seq_period + 1n}
.param drv_at={release + 4*seq_period + 1n}
vbias_en bias_en_src 0 pwl(0 {vdd} {entry} {vdd} {entry + edge} 0 {release} 0 {release + edge} {vdd})
vcnt_run cnt_run_src 0 pwl(0 {vdd} {entry + 300p} {vdd} {entry + 300p + edge} 0 {run_at} 0 {run_at + edge} {vdd})
vbuf_en buf_en_src 0 pwl(0 {vdd} {entry + 300p} {vdd} {entry + 300p + edge} 0 {drv_at} 0 {drv_at + edge} {vdd})
vdrv_en drv_en_src 0 pwl(0 {vdd} {entry + 300p} {vdd} {entry + 300p + edge} 0 {drv_at} 0 {drv_at + edge} {vdd})
rbias_en bias_en_src bias_en 1k
rcnt_run cnt_run_src cnt_run 1k
rbuf_en buf_en_src buf_en 1k
rdrv_en drv_en_src drv_en 1k

* Macro running at 100 MHz LO with full scale on I
xclock clk_p clk_n clock_source freq={8*flo}
xdac_ip bbi_p dac level=0.50
xdac_in bbi_n dac level=0.20
xdac_qp bbq_p dac level=0.35
xdac_qn bbq_n dac level=0.35
xdut clk_p clk_n bbi_p bbi_n bbq_p bbq_n rfout bias_en cnt_run buf_en drv_en vdda vclk 0 upconverter
xoffcore rfout load 0 offcore fc={flo}

* Record values for .control
ventry entry_probe 0 {entry}
vdrv_at drv_at_probe 0 {drv_at}

.tran 10p {drv_at + 40n} 0 20p

.control
set num_threads=1
save v(vdda) v(drv_en) v(rfout) v(xdut.ib_drv) v(entry_probe) v(drv_at_probe)
+ v(xdut.xdriver.pg) v(xdut.xdriver.enb) v(xdut.xdriver.vdi) v(xdut.xdriver.x)
+ v(xdut.xdriver.setd) v(xdut.xdriver.setb) v(xdut.xdriver.setm)
run

* Name the driver nodes
let vdd_node = v(vdda)
let en = v(drv_en)
let ib = v(xdut.ib_drv)
let pg = v(xdut.xdriver.pg)
let enb = v(xdut.xdriver.enb)
let vdi = v(xdut.xdriver.vdi)
let x = v(xdut.xdriver.x)
let out = v(rfout)
let setd = v(xdut.xdriver.setd)
let setb = v(xdut.xdriver.setb)
let setm = v(xdut.xdriver.setm)
let entry = v(entry_probe)[0]
let drv_at = v(drv_at_probe)[0]
let tstop = time[length(time) - 1]

* Peak of the header gate above vdda, from entry to the end
let over = pg - vdd_node
meas tran over_peak max over from=$&entry to=$&tstop

* Gate-drain and gate-source voltage of every driver device
let header_gd = pg - vdi
let header_gs = pg - vdd_node
let pass_gd = en - pg
let pass_gs = en - ib
let release_gs = en - vdd_node
let inverter_gd = en - enb
let inverter_gs = en
let amplifier_gd = x - out
let amplifier_p_gs = x - vdi
let amplifier_n_gs = x
let preset_gd = setd - setb
let preset_p_gs = setd - vdd_node
let preset_n_gs = setd
let switch1_gd = en - x
let switch1_gs = en - setm
let switch2_gd = setb - setm
let switch2_gs = setb - out
let vg_max_v = 0
foreach pair header_gd header_gs pass_gd pass_gs release_gs inverter_gd inverter_gs amplifier_gd amplifier_p_gs amplifier_n_gs preset_gd preset_p_gs preset_n_gs switch1_gd switch1_gs switch2_gd switch2_gs
  let peak = vecmax(abs($pair))
  if peak > vg_max_v
    let vg_max_v = peak
    set vg_max_pair = $pair
  end
end
echo "largest device voltage across $vg_max_pair"

* Header supply back within 5% of its running level after drv_en
let run_from = entry - 5e-9
meas tran vdi_run avg vdi from=$&run_from to=$&entry
let vdi_target = 0.95*vdi_run
meas tran vdi_back when vdi=$&vdi_target rise=last from=$&drv_at to=$&tstop

let pg_over_mv = over_peak*1e3
let vdi_wake_ns = (vdi_back - drv_at)*1e9
echo "pg_over_mv = $&pg_over_mv"
echo "vg_max_v = $&vg_max_v"
echo "vdi_wake_ns = $&vdi_wake_ns"
.endc
.end
