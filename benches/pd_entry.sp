gosweave power-down entry and exit, device voltages
.param flo=100e6
.param entry=20n
.param hold=40n
.param seq_period=15.625n
.param edge=200p
.param start=2n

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
* The counter is held in reset until start, so every LO phase is static at the
* operating point and it converges.
.param release={entry + hold}
.param run_at={release + 3*seq_period + 1n}
.param drv_at={release + 4*seq_period + 1n}
vbias_en bias_en_src 0 pwl(0 {vdd} {entry} {vdd} {entry + edge} 0 {release} 0 {release + edge} {vdd})
vcnt_run cnt_run_src 0 pwl(0 0 {start} 0 {start + edge} {vdd} {entry + 300p} {vdd} {entry + 300p + edge} 0 {run_at} 0 {run_at + edge} {vdd})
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

* List the devices held by stress_max_v
* Covered blocks: the output driver (header gate pg and kick node enb), the eight LO
* drivers (pgate coupled from ph through Cs, with its keeper, pull-up and presets), the
* clock buffer (a_p and a_n coupled from the clock pins) and the four baseband buffers
* (ab_a and ab_b coupled from out through the Miller capacitors). lo is the drain of
* each LO driver, so the core's switch gates are held through it. The counter, the
* bias and the core are not covered.
set driver_devices = ( xdiode.msky130_fd_pr__pfet_01v8_hvt xpass.msky130_fd_pr__nfet_01v8 xrelease.msky130_fd_pr__pfet_01v8 xenb_p.msky130_fd_pr__pfet_01v8 xenb_n.msky130_fd_pr__nfet_01v8 xheader.msky130_fd_pr__pfet_01v8_hvt xn.msky130_fd_pr__nfet_01v8_lvt xp.msky130_fd_pr__pfet_01v8_lvt xsetb_p.msky130_fd_pr__pfet_01v8_hvt xsetb_n.msky130_fd_pr__nfet_01v8 xset1.msky130_fd_pr__nfet_01v8 xset2.msky130_fd_pr__nfet_01v8 )
set lodrv_devices = ( xpu.msky130_fd_pr__pfet_01v8 xpd.msky130_fd_pr__nfet_01v8 xkeep.msky130_fd_pr__pfet_01v8_hvt xenb_p.msky130_fd_pr__pfet_01v8_hvt xenb_n.msky130_fd_pr__nfet_01v8 xpre_a.msky130_fd_pr__nfet_01v8 xpre_b.msky130_fd_pr__nfet_01v8 xpre_c.msky130_fd_pr__pfet_01v8_hvt xpre_d.msky130_fd_pr__pfet_01v8_hvt xfoot.msky130_fd_pr__nfet_01v8 xfoot_hold.msky130_fd_pr__nfet_01v8 xfoot_sel.msky130_fd_pr__nfet_01v8 xfoot_fast.msky130_fd_pr__nfet_01v8 )
set clkbuf_devices = ( xenb_n.msky130_fd_pr__nfet_01v8 xenb_p.msky130_fd_pr__pfet_01v8_hvt xsp_h.msky130_fd_pr__pfet_01v8_hvt xsp_p.msky130_fd_pr__pfet_01v8 xsp_n.msky130_fd_pr__nfet_01v8 xsp_f.msky130_fd_pr__nfet_01v8 xsp_pin.msky130_fd_pr__pfet_01v8_hvt xsp_dum.msky130_fd_pr__nfet_01v8 xsn_h.msky130_fd_pr__pfet_01v8_hvt xsn_p.msky130_fd_pr__pfet_01v8 xsn_n.msky130_fd_pr__nfet_01v8 xsn_f.msky130_fd_pr__nfet_01v8 xsn_pin.msky130_fd_pr__nfet_01v8 xsn_dum.msky130_fd_pr__pfet_01v8_hvt xsh_p.msky130_fd_pr__pfet_01v8 xsh_pd.msky130_fd_pr__nfet_01v8 xsh_n.msky130_fd_pr__nfet_01v8 xsh_nd.msky130_fd_pr__pfet_01v8 xcp_h.msky130_fd_pr__pfet_01v8_hvt xcp_p.msky130_fd_pr__pfet_01v8 xcp_n.msky130_fd_pr__nfet_01v8 xcp_f.msky130_fd_pr__nfet_01v8 xcn_h.msky130_fd_pr__pfet_01v8_hvt xcn_p.msky130_fd_pr__pfet_01v8 xcn_n.msky130_fd_pr__nfet_01v8 xcn_f.msky130_fd_pr__nfet_01v8 xcp_pin.msky130_fd_pr__nfet_01v8 xcn_pin.msky130_fd_pr__pfet_01v8_hvt xcp_dum.msky130_fd_pr__pfet_01v8_hvt xcn_dum.msky130_fd_pr__nfet_01v8 xxp_n.msky130_fd_pr__nfet_01v8 xxp_p.msky130_fd_pr__pfet_01v8_hvt xxn_n.msky130_fd_pr__nfet_01v8 xxn_p.msky130_fd_pr__pfet_01v8_hvt xi3p_n.msky130_fd_pr__nfet_01v8 xi3p_p.msky130_fd_pr__pfet_01v8_hvt xi3n_n.msky130_fd_pr__nfet_01v8 xi3n_p.msky130_fd_pr__pfet_01v8_hvt xi4_n.msky130_fd_pr__nfet_01v8 xi4_p.msky130_fd_pr__pfet_01v8_hvt xi4d_n.msky130_fd_pr__nfet_01v8 xi4d_p.msky130_fd_pr__pfet_01v8_hvt )
set bbbuf_devices = ( xinvp.msky130_fd_pr__pfet_01v8 xinvn.msky130_fd_pr__nfet_01v8 xhead.msky130_fd_pr__pfet_01v8_hvt xdiode.msky130_fd_pr__pfet_01v8_lvt xtail.msky130_fd_pr__pfet_01v8_lvt xsrcn.msky130_fd_pr__pfet_01v8_lvt xsrcr.msky130_fd_pr__pfet_01v8_lvt xsrcc.msky130_fd_pr__pfet_01v8_lvt xnref.msky130_fd_pr__nfet_01v8 xsinkp.msky130_fd_pr__nfet_01v8 xcbias.msky130_fd_pr__nfet_01v8_lvt xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt xm5.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__nfet_01v8_lvt xm8.msky130_fd_pr__nfet_01v8_lvt xm9.msky130_fd_pr__pfet_01v8_lvt xm10.msky130_fd_pr__pfet_01v8_lvt xfp.msky130_fd_pr__pfet_01v8_lvt xfn.msky130_fd_pr__nfet_01v8_lvt xrp1.msky130_fd_pr__pfet_01v8_lvt xrp2.msky130_fd_pr__pfet_01v8_lvt xrn2.msky130_fd_pr__nfet_01v8_lvt xrn1.msky130_fd_pr__nfet_01v8_lvt xfootr.msky130_fd_pr__nfet_01v8 xpo.msky130_fd_pr__pfet_01v8_lvt xno.msky130_fd_pr__nfet_01v8_lvt xfoot.msky130_fd_pr__nfet_01v8 xoffa.msky130_fd_pr__pfet_01v8 xoffx.msky130_fd_pr__pfet_01v8 xoffp.msky130_fd_pr__pfet_01v8 xoffn.msky130_fd_pr__nfet_01v8 xholdon.msky130_fd_pr__pfet_01v8 xhold.msky130_fd_pr__pfet_01v8_lvt )

* Build the full instance paths
set covered = ( )
foreach device $driver_devices
  set covered = ( $covered xdut.xdriver.$device )
end
foreach block xlodrv0 xlodrv1 xlodrv2 xlodrv3 xlodrv4 xlodrv5 xlodrv6 xlodrv7
  foreach device $lodrv_devices
    set covered = ( $covered xdut.{$block}.{$device} )
  end
end
foreach device $clkbuf_devices
  set covered = ( $covered xdut.xclkbuf.$device )
end
foreach block xbuf_ip xbuf_in xbuf_qp xbuf_qn
  foreach device $bbbuf_devices
    set covered = ( $covered xdut.{$block}.{$device} )
  end
end

* Save the terminal voltages of every covered device
foreach device $covered
  save @m.{$device}[vgs] @m.{$device}[vds] @m.{$device}[vbs]
end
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
* Every measure is preset out of range, because a failed meas keeps the old value.
let over = pg - vdd_node
let over_peak = -1000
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
let vdi_run = -1
let vdi_back = -1
meas tran vdi_run avg vdi from=$&run_from to=$&entry
let vdi_target = 0.95*vdi_run
meas tran vdi_back when vdi=$&vdi_target rise=last from=$&drv_at to=$&tstop

* Largest voltage across any terminal pair of a covered device, from running on
* The window opens 10 ns before entry. Before the counter started from reset, the
* transient operating point left the LO pull-up gates up to 1 V above vclk there, and
* the start from reset has not been checked since. vgs, vds and vbs are read from each
* device, and the bulk pairs read zero where the bulk is on the source.
let points = length(time)
let stress_from = entry - 10e-9
let in_window = time ge stress_from
let stress_max_v = 0
let devices_read = 0
foreach device $covered
  let vgs = 0
  let vds = 0
  let vbs = 0
  let vgs = @m.{$device}[vgs]
  let vds = @m.{$device}[vds]
  let vbs = @m.{$device}[vbs]
  if (length(vgs) ne points) or (length(vds) ne points) or (length(vbs) ne points)
    echo "pd_entry: error: terminal voltages of $device not saved, no figure printed"
    quit 1
  end
  let gate_source = vgs
  let drain_source = vds
  let bulk_source = vbs
  let gate_drain = vgs - vds
  let bulk_drain = vbs - vds
  let gate_bulk = vgs - vbs
  foreach pair gate_source drain_source bulk_source gate_drain bulk_drain gate_bulk
    let peak = vecmax(abs($pair)*in_window)
    if peak gt stress_max_v
      let stress_max_v = peak
      set stress_device = $device
      set stress_pair = $pair
    end
  end
  let devices_read = devices_read + 1
end

* Print nothing unless every measure found its event
if (over_peak lt -900) or (vdi_run le 0) or (vdi_back le 0) or (devices_read lt 298)
  echo "pd_entry: error: a measure failed, no figure printed"
  quit 1
end
echo "devices checked for stress: $&devices_read"
echo "largest stress across $stress_device, $stress_pair"

let pg_over_mv = over_peak*1e3
let vdi_wake_ns = (vdi_back - drv_at)*1e9
echo "pg_over_mv = $&pg_over_mv"
echo "vg_max_v = $&vg_max_v"
echo "stress_max_v = $&stress_max_v"
echo "vdi_wake_ns = $&vdi_wake_ns"
.endc
.end
