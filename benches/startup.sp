Bias start-up from zero

* supplies
vsup vdda 0 {vdd}
vref_sup vdda_ref 0 {vdd}

* enable with a 1 ns edge at 20 ns, from a 1 kohm driver
ven en_src 0 pwl(0 0 20n 0 21n {vdd})
ren en_src en 1k

* bias under test, vss through an ammeter for the idle current
xdut en ib_drv ib_bip ib_bin ib_bqp ib_bqn vdda vss_dut bias
vss_dut vss_dut 0 0

* client diodes: lvt 16/1 for the driver's four units and lvt 20/1 for the buffers
vm_drv cd_drv ib_drv 0
vm_bip cd_bip ib_bip 0
vm_bin cd_bin ib_bin 0
vm_bqp cd_bqp ib_bqp 0
vm_bqn cd_bqn ib_bqn 0
xcd_drv cd_drv cd_drv vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd_bip cd_bip cd_bip vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd_bin cd_bin cd_bin vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd_bqp cd_bqp cd_bqp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcd_bqn cd_bqn cd_bqn vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference instance, enabled from the start and steered into the running state
xref vdda_ref rb_drv rb_bip rb_bin rb_bqp rb_bqn vdda_ref 0 bias
vmr_bip rd_bip rb_bip 0
xrd_drv rb_drv rb_drv vdda_ref vdda_ref sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrd_bip rd_bip rd_bip vdda_ref vdda_ref sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd_bin rb_bin rb_bin vdda_ref vdda_ref sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd_bqp rb_bqp rb_bqp vdda_ref vdda_ref sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrd_bqn rb_bqn rb_bqn vdda_ref vdda_ref sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.nodeset v(xref.ng)=0.75 v(xref.pg)=1.0 v(xref.st)=0

* second instance powered up by a 100 ns supply ramp with its enable already high
vramp vdda_ramp 0 pwl(0 0 20n 0 120n {vdd})
xramp vdda_ramp ra_drv ra_bip ra_bin ra_bqp ra_bqn vdda_ramp 0 bias
vma_bip ad_bip ra_bip 0
xad_drv ra_drv ra_drv vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xad_bip ad_bip ad_bip vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xad_bin ra_bin ra_bin vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xad_bqp ra_bqp ra_bqp vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xad_bqn ra_bqn ra_bqn vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
save en vdda i(vm_bip) i(vmr_bip) i(vma_bip) i(vss_dut) v(xdut.st) @m.xdut.xkicken.msky130_fd_pr__nfet_01v8[id]
tran 50p 300n

* find the enable edge
let half = v(vdda)[0]/2
let t_en = 0
meas tran t_en when v(en)=half rise=1

* take the idle current while disabled
let i_off = 0
meas tran i_off avg i(vss_dut) from=5n to=15n

* compare with the reference instance
let last = length(time)-1
let tstop = time[last]
let iref = i(vmr_bip)[last]
let iend = i(vm_bip)[last]
let err = abs(i(vm_bip)/iref - 1)
let outside = err gt 0.05
let tlast = vecmax(outside*time)
let start = (tlast - t_en)*1e9
if t_en le 0
  echo "enable edge not found"
  let start = tstop*1e9
end
if abs(iend/iref - 1) gt 0.05
  echo "start-up ended away from the reference instance (dead or wrong state), never settled"
  let start = tstop*1e9
end
let start_ns = start
echo "start_ns = $&start_ns"

* repeat for the supply ramp, timed from the end of the ramp
let ramp_end = 120e-9
let rerr = abs(i(vma_bip)/iref - 1)
let rlast = vecmax((rerr gt 0.05)*time)
let ramp_ns = (rlast - ramp_end)*1e9
if abs(i(vma_bip)[last]/iref - 1) gt 0.05
  echo "ramped instance ended away from the reference instance"
  let ramp_ns = tstop*1e9
end
echo "ramp_ns = $&ramp_ns"

* read the start-up path after settling, through the kick enable in series with it
let leak = 0
meas tran leak avg @m.xdut.xkicken.msky130_fd_pr__nfet_01v8[id] from=250n to=300n
let st = 0
meas tran st avg v(xdut.st) from=250n to=300n

let ib_ua = iref*1e6
let end_ua = iend*1e6
let startup_leak_na = abs(leak)*1e9
let st_mv = st*1e3
let off_na = abs(i_off)*1e9
echo "ib_ua = $&ib_ua"
echo "end_ua = $&end_ua"
echo "startup_leak_na = $&startup_leak_na"
echo "st_mv = $&st_mv"
echo "off_na = $&off_na"
.endc
.end
