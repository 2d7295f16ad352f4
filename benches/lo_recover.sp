Eight-phase LO path, recovery from an illegal counter state, at speed, and from a late clock
.param flo=250e6
.param cycles=16
.param duty_tolerance=1

* Copy illegal: clock from 2 ns, counter running from the start in 0100
.param start_illegal=2n

* Copy late: clock buffer enabled from the start with no clock, cnt_run at 1 ns, clock from 4 ns

* Copy atspeed: clock from 2 ns, counter started in 1001, whose successor is 0100, so the
* third flop's correction must act within one running clock cycle
.param run_late=1n
.param start_late=4n

.include spice/johnson.spice
.include benches/sources.inc
.include benches/lo_path.inc

* Supplies
vdda vdda 0 {vdd}
vclk vclk 0 {vclk}

* Enables from 50 ohm, cnt_run of the late copy with a 100 ps edge
ven en_src 0 {vdd}
ren en_src en 50
vrun run_src 0 pwl(0 0 {run_late} 0 {run_late + 100p} {vdd})
rrun run_src run_late 50

* Three copies of the LO path, each with the core as its load and its own clock at eight
* times LO, idle at its common mode until it starts
* bias_en, which enables the clock buffer in the macro, comes from en.
xillegal en en illegal_ck illegal_ph0 illegal_ph1 illegal_ph2 illegal_ph3 illegal_ph4 illegal_ph5 illegal_ph6 illegal_ph7
+ illegal_lo0 illegal_lo1 illegal_lo2 illegal_lo3 illegal_lo4 illegal_lo5 illegal_lo6 illegal_lo7
+ vdda vdda vclk 0 lo_path freq={flo} delay={start_illegal}
xload_illegal illegal_lo0 illegal_lo1 illegal_lo2 illegal_lo3 illegal_lo4 illegal_lo5 illegal_lo6 illegal_lo7 0 lo_load
xlate en run_late late_ck late_ph0 late_ph1 late_ph2 late_ph3 late_ph4 late_ph5 late_ph6 late_ph7
+ late_lo0 late_lo1 late_lo2 late_lo3 late_lo4 late_lo5 late_lo6 late_lo7
+ vdda vdda vclk 0 lo_path freq={flo} delay={start_late}
xload_late late_lo0 late_lo1 late_lo2 late_lo3 late_lo4 late_lo5 late_lo6 late_lo7 0 lo_load
xatspeed en en atspeed_ck atspeed_ph0 atspeed_ph1 atspeed_ph2 atspeed_ph3 atspeed_ph4 atspeed_ph5 atspeed_ph6 atspeed_ph7
+ atspeed_lo0 atspeed_lo1 atspeed_lo2 atspeed_lo3 atspeed_lo4 atspeed_lo5 atspeed_lo6 atspeed_lo7
+ vdda vdda vclk 0 lo_path freq={flo} delay={start_illegal}
xload_atspeed atspeed_lo0 atspeed_lo1 atspeed_lo2 atspeed_lo3 atspeed_lo4 atspeed_lo5 atspeed_lo6 atspeed_lo7 0 lo_load

* Start the illegal copy in Q1..Q4 = 0100, with its clock buffer resting low
.ic v(xillegal.xcounter.xff1.q_z)={vdd} v(xillegal.xcounter.xff1.b_z)=0 v(xillegal.xcounter.q1)=0 v(xillegal.xcounter.qb1)={vdd}
.ic v(xillegal.xcounter.xff2.q_z)=0 v(xillegal.xcounter.xff2.b_z)={vdd} v(xillegal.xcounter.q2)={vdd} v(xillegal.xcounter.qb2)=0
.ic v(xillegal.xcounter.xff3.q_z)={vdd} v(xillegal.xcounter.xff3.b_z)=0 v(xillegal.xcounter.q3)=0 v(xillegal.xcounter.qb3)={vdd}
.ic v(xillegal.xcounter.xff4.q_z)={vdd} v(xillegal.xcounter.xff4.b_z)=0 v(xillegal.xcounter.q4)=0 v(xillegal.xcounter.qb4)={vdd}
.ic v(xillegal.xclkbuf.c_p)=0 v(xillegal.xclkbuf.c_n)={vdd}

* Start the at-speed copy in Q1..Q4 = 1001, with its clock buffer resting low
.ic v(xatspeed.xcounter.xff1.q_z)=0 v(xatspeed.xcounter.xff1.b_z)={vdd} v(xatspeed.xcounter.q1)={vdd} v(xatspeed.xcounter.qb1)=0
.ic v(xatspeed.xcounter.xff2.q_z)={vdd} v(xatspeed.xcounter.xff2.b_z)=0 v(xatspeed.xcounter.q2)=0 v(xatspeed.xcounter.qb2)={vdd}
.ic v(xatspeed.xcounter.xff3.q_z)={vdd} v(xatspeed.xcounter.xff3.b_z)=0 v(xatspeed.xcounter.q3)=0 v(xatspeed.xcounter.qb3)={vdd}
.ic v(xatspeed.xcounter.xff4.q_z)=0 v(xatspeed.xcounter.xff4.b_z)={vdd} v(xatspeed.xcounter.q4)={vdd} v(xatspeed.xcounter.qb4)=0
.ic v(xatspeed.xclkbuf.c_p)=0 v(xatspeed.xclkbuf.c_n)={vdd}

* Record values for .control
vflo flo_probe 0 {flo}
vcy cycles_probe 0 {cycles}
vtol tolerance_probe 0 {duty_tolerance}
vts_illegal start_illegal_probe 0 {start_illegal}
vts_late start_late_probe 0 {start_late}
vts_atspeed start_atspeed_probe 0 {start_illegal}

* An 8 ps step cap read every duty within 0.004% and the same cycle counts as 2 ps at
* tt and ss_cold, in under a third of the CPU time
.tran 1p {max(start_illegal, start_late) + cycles/(8*flo) + 3/flo} 0 8p

.control
set num_threads=1
foreach copy illegal late atspeed
  save v({$copy}_ck) v(x{$copy}.xcounter.q1) v(x{$copy}.xcounter.q2) v(x{$copy}.xcounter.q3) v(x{$copy}.xcounter.q4)
  save v({$copy}_lo0) v({$copy}_lo1) v({$copy}_lo2) v({$copy}_lo3)
  save v({$copy}_lo4) v({$copy}_lo5) v({$copy}_lo6) v({$copy}_lo7)
end
save v(vdda) v(vclk) v(flo_probe) v(cycles_probe) v(tolerance_probe) v(start_illegal_probe) v(start_late_probe) v(start_atspeed_probe)
run

let flo = v(flo_probe)[0]
let tlo = 1/flo
let tck = tlo/8
let cycles = v(cycles_probe)[0]
let tolerance = v(tolerance_probe)[0]
let vd = v(vdda)[0]
let vc = v(vclk)[0]
let vh = vd/2
let vlh = vc/2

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

let start_states = vector(3)
let recover_counts = vector(3)
let duty_lows = vector(3)
let duty_highs = vector(3)
let measure_counts = vector(3)
let copy_index = 0
foreach copy illegal late atspeed
  echo "copy $copy"
  let tstart = v(start_{$copy}_probe)[0]
  let failures = 0

  * Read the state before the clock starts and once in every clock cycle
  * Each sample sits 0.8 of a period after a rising ck edge, when the flop outputs have settled.
  let state = vector(cycles + 1)
  let n = 0
  while n le cycles
    let ts = tstart - tck
    if n > 0
      let te = -1
      meas tran te when v({$copy}_ck)=$&vh rise=$&n td=$&tstart
      if te < 0
        echo "clock edge $&n not found"
        let failures = failures + 1
        break
      end
      let ts = te + 0.8*tck
    end
    let s1 = -1
    let s2 = -1
    let s3 = -1
    let s4 = -1
    meas tran s1 find v(x{$copy}.xcounter.q1) at=$&ts
    meas tran s2 find v(x{$copy}.xcounter.q2) at=$&ts
    meas tran s3 find v(x{$copy}.xcounter.q3) at=$&ts
    meas tran s4 find v(x{$copy}.xcounter.q4) at=$&ts
    if s1 < -0.5 or s2 < -0.5 or s3 < -0.5 or s4 < -0.5
      echo "state $&n not read"
      let failures = failures + 1
      break
    end
    let state[n] = 8*(s1 gt vh) + 4*(s2 gt vh) + 2*(s3 gt vh) + (s4 gt vh)
    let code = state[n]
    echo "state_{$copy}_$&n = $&code"
    let n = n + 1
  end

  * Count the cycles until every later state is legal and follows its predecessor
  let recover = cycles
  if failures = 0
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
  end

  * Measure the LO duty cycle over the last LO period
  let tend = tstart + cycles*tck + tlo/4
  let duty_min = 100
  let duty_max = 0
  foreach net lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
    let tr1 = -1
    let tr2 = -1
    let tf1 = -1
    meas tran tr1 when v({$copy}_{$net})=$&vlh rise=1 td=$&tend
    meas tran tr2 when v({$copy}_{$net})=$&vlh rise=2 td=$&tend
    if tr1 > 0
      let ta = tr1
      meas tran tf1 when v({$copy}_{$net})=$&vlh fall=1 td=$&ta
    end
    if tr1 < 0 or tr2 < 0 or tf1 < 0
      echo "duty measure failed on $net"
      let failures = failures + 1
      let duty_min = 0
      let duty_max = 100
    else
      let duty = 100*(tf1 - tr1)/(tr2 - tr1)
      echo "duty_{$net}_{$copy} = $&duty"
      if duty < duty_min
        let duty_min = duty
      end
      if duty > duty_max
        let duty_max = duty
      end
    end
  end

  let start_states[copy_index] = state[0]
  let recover_counts[copy_index] = recover
  let duty_lows[copy_index] = duty_min
  let duty_highs[copy_index] = duty_max
  let measure_counts[copy_index] = failures
  let copy_index = copy_index + 1
end

* Judge each copy after its duty checks
* The illegal copy must really have started in 0100, or it tests nothing.
let legal_run = (recover_counts le cycles - 8) and (measure_counts = 0)
let legal_run = legal_run and (duty_lows ge 50 - tolerance) and (duty_highs le 50 + tolerance)
let start_state = start_states[0]
let recover_cycles = recover_counts[0]
let duty_lo_min = duty_lows[0]
let duty_lo_max = duty_highs[0]
let measure_failures = measure_counts[0]
let recovered = legal_run[0] and (start_state = 4)
let late_clock_start_state = start_states[1]
let late_clock_recover_cycles = recover_counts[1]
let late_clock_duty_min = duty_lows[1]
let late_clock_duty_max = duty_highs[1]
let late_clock_measure_failures = measure_counts[1]
let late_clock_recovered = legal_run[1]
* The at-speed copy must start in 1001, reach 0100 on the first edge and be legal from
* the second edge on, so the correction took on its first chance.
let at_speed_start_state = start_states[2]
let at_speed_recover_cycles = recover_counts[2]
let at_speed_duty_min = duty_lows[2]
let at_speed_duty_max = duty_highs[2]
let at_speed_measure_failures = measure_counts[2]
let at_speed_recovered = legal_run[2] and (at_speed_start_state = 9) and (at_speed_recover_cycles le 2)
echo "duty_tolerance = $&tolerance"
echo "start_state = $&start_state"
echo "recover_cycles = $&recover_cycles"
echo "duty_lo_min = $&duty_lo_min"
echo "duty_lo_max = $&duty_lo_max"
echo "measure_failures = $&measure_failures"
echo "recovered = $&recovered"
echo "late_clock_start_state = $&late_clock_start_state"
echo "late_clock_recover_cycles = $&late_clock_recover_cycles"
echo "late_clock_duty_min = $&late_clock_duty_min"
echo "late_clock_duty_max = $&late_clock_duty_max"
echo "late_clock_measure_failures = $&late_clock_measure_failures"
echo "late_clock_recovered = $&late_clock_recovered"
echo "at_speed_start_state = $&at_speed_start_state"
echo "at_speed_recover_cycles = $&at_speed_recover_cycles"
echo "at_speed_duty_min = $&at_speed_duty_min"
echo "at_speed_duty_max = $&at_speed_duty_max"
echo "at_speed_measure_failures = $&at_speed_measure_failures"
echo "at_speed_recovered = $&at_speed_recovered"
.endc
.end
