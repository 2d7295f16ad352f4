Eight-phase LO path, recovery from an illegal counter state
.param flo=250e6
.param tstart=2n
.param cycles=16

.include spice/johnson.spice
.include benches/sources.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Clock at eight times LO, idle at its common mode until tstart
xclock clk_p clk_n clock_source freq={8*flo} delay={tstart}

* Enables held high from the start
ven en_src 0 {vdd}
ren en_src en 50

* Clock buffer, counter and drivers
xclkbuf clk_p clk_n en ck vdda 0 clkbuf
xcounter ck en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdda 0 johnson
xlodrv0 ph4 en lo0 vclk 0 lodrv
xlodrv1 ph5 en lo1 vclk 0 lodrv
xlodrv2 ph6 en lo2 vclk 0 lodrv
xlodrv3 ph7 en lo3 vclk 0 lodrv
xlodrv4 ph0 en lo4 vclk 0 lodrv
xlodrv5 ph1 en lo5 vclk 0 lodrv
xlodrv6 ph2 en lo6 vclk 0 lodrv
xlodrv7 ph3 en lo7 vclk 0 lodrv

* Core as the drivers' load, baseband and sum nodes held at 0.35 V
xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n 0 core
vcm cm 0 0.35
rbb_ip cm bb_ip 200
rbb_in cm bb_in 200
rbb_qp cm bb_qp 200
rbb_qn cm bb_qn 200
rsum_p cm sum_p 200
rsum_n cm sum_n 200

* Wire load estimates, as in the upconverter
cw_ck ck 0 15f
cw_ph0 ph0 0 10f
cw_ph1 ph1 0 10f
cw_ph2 ph2 0 10f
cw_ph3 ph3 0 10f
cw_ph4 ph4 0 10f
cw_ph5 ph5 0 10f
cw_ph6 ph6 0 10f
cw_ph7 ph7 0 10f
cw_lo0 lo0 0 30f
cw_lo1 lo1 0 30f
cw_lo2 lo2 0 30f
cw_lo3 lo3 0 30f
cw_lo4 lo4 0 30f
cw_lo5 lo5 0 30f
cw_lo6 lo6 0 30f
cw_lo7 lo7 0 30f

* Start in the illegal state Q1..Q4 = 0100, with the clock buffer resting low
.ic v(xcounter.xff1.q_z)={vdd} v(xcounter.xff1.b_z)=0 v(xcounter.q1)=0 v(xcounter.qb1)={vdd}
.ic v(xcounter.xff2.q_z)=0 v(xcounter.xff2.b_z)={vdd} v(xcounter.q2)={vdd} v(xcounter.qb2)=0
.ic v(xcounter.xff3.q_z)={vdd} v(xcounter.xff3.b_z)=0 v(xcounter.q3)=0 v(xcounter.qb3)={vdd}
.ic v(xcounter.xff4.q_z)={vdd} v(xcounter.xff4.b_z)=0 v(xcounter.q4)=0 v(xcounter.qb4)={vdd}
.ic v(xclkbuf.c_p)=0 v(xclkbuf.c_n)={vdd}

* Record values for .control
vflo flo_probe 0 {flo}
vts ts_probe 0 {tstart}
vcy cycles_probe 0 {cycles}

.tran 1p {tstart + cycles/(8*flo) + 3/flo} 0 2p

.control
set num_threads=1
save v(ck) v(xcounter.q1) v(xcounter.q2) v(xcounter.q3) v(xcounter.q4)
save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
save v(vdda) v(vclk) v(flo_probe) v(ts_probe) v(cycles_probe)
run

let flo = v(flo_probe)[0]
let tlo = 1/flo
let tck = tlo/8
let tstart = v(ts_probe)[0]
let cycles = v(cycles_probe)[0]
let vd = v(vdda)[0]
let vc = v(vclk)[0]
let vh = vd/2
let failures = 0

* Tabulate the legal states, coded 8*Q1 + 4*Q2 + 2*Q3 + Q4, and their successors
let legal = vector(16)*0
let next = vector(16)*0 - 1
let legal[0] = 1
let legal[8] = 1
let legal[12] = 1
let legal[14] = 1
let legal[15] = 1
let legal[7] = 1
let legal[3] = 1
let legal[1] = 1
let next[0] = 8
let next[8] = 12
let next[12] = 14
let next[14] = 15
let next[15] = 7
let next[7] = 3
let next[3] = 1
let next[1] = 0

* Read the state before the clock starts and once in every clock cycle
* Each sample sits 0.8 of a period after a rising ck edge, when the flop outputs have settled.
let state = vector(cycles + 1)
let ts = tstart - tck
let s1 = -1
let s2 = -1
let s3 = -1
let s4 = -1
meas tran s1 find v(xcounter.q1) at=$&ts
meas tran s2 find v(xcounter.q2) at=$&ts
meas tran s3 find v(xcounter.q3) at=$&ts
meas tran s4 find v(xcounter.q4) at=$&ts
let state[0] = 8*(s1 gt vh) + 4*(s2 gt vh) + 2*(s3 gt vh) + (s4 gt vh)
let n = 1
while n le cycles
  let te = -1
  meas tran te when v(ck)=$&vh rise=$&n td=$&tstart
  if te < 0
    echo "clock edge $&n not found"
    let failures = failures + 1
    break
  end
  let ts = te + 0.8*tck
  meas tran s1 find v(xcounter.q1) at=$&ts
  meas tran s2 find v(xcounter.q2) at=$&ts
  meas tran s3 find v(xcounter.q3) at=$&ts
  meas tran s4 find v(xcounter.q4) at=$&ts
  let state[n] = 8*(s1 gt vh) + 4*(s2 gt vh) + 2*(s3 gt vh) + (s4 gt vh)
  let n = n + 1
end
let n = 0
while n le cycles
  let code = state[n]
  echo "state_$&n = $&code"
  let n = n + 1
end

* Count the cycles until every later state is legal and follows its predecessor
let recover = 0
let n = 0
while n lt cycles
  let code = state[n]
  let nextcode = state[n + 1]
  if legal[code] = 0 or next[code] ne nextcode
    let recover = n + 1
  end
  let n = n + 1
end
let recovered = (recover le cycles - 8) and (failures = 0)
let start_state = state[0]
echo "start_state = $&start_state"
echo "recover_cycles = $&recover"
echo "recovered = $&recovered"

* Check the LO duty cycle over the last LO period
let tend = tstart + cycles*tck + tlo/4
let vlh = vc/2
let duty_min = 100
let duty_max = 0
foreach net lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
  let tr1 = -1
  let tr2 = -1
  let tf1 = -1
  meas tran tr1 when v($net)=$&vlh rise=1 td=$&tend
  meas tran tr2 when v($net)=$&vlh rise=2 td=$&tend
  if tr1 > 0
    let ta = tr1
    meas tran tf1 when v($net)=$&vlh fall=1 td=$&ta
  end
  if tr1 < 0 or tr2 < 0 or tf1 < 0
    echo "duty measure failed on $net"
    let failures = failures + 1
  else
    let duty = 100*(tf1 - tr1)/(tr2 - tr1)
    echo "duty_$net = $&duty"
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
  end
end
echo "duty_lo_min = $&duty_min"
echo "duty_lo_max = $&duty_max"
echo "measure_failures = $&failures"
.endc
.end
