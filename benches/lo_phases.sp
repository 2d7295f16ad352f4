Eight-phase LO path, phases and edges
.param flo=250e6
.param t0={4n + 2/flo}

.include spice/johnson.spice
.include benches/sources.inc
.include benches/lo_path.inc

* Supplies, the clock buffer on its own source to split the vdda power
vdda vdda 0 {vdd}
vdda_ck vdda_ck 0 {vdd}
vclk vclk 0 {vclk}

* Enables, bias_en from the start and cnt_run after 2 ns
ven en_src 0 {vdd}
ren en_src en 50
vrun run_src 0 pwl(0 0 2n 0 2.1n {vdd})
rrun run_src run 50

* LO path with the core as its load
xlo en run ck ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdda_ck vdda vclk 0 lo_path freq={flo}
xload lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 lo_load

* Record values for .control
vflo flo_probe 0 {flo}
vt0 t0_probe 0 {t0}

.tran 1p {t0 + 4/flo} 0 2p

.control
set num_threads=1
save v(ck) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
save i(vdda) i(vdda_ck) i(vclk) v(vdda) v(vclk) v(flo_probe) v(t0_probe)
run

let flo = v(flo_probe)[0]
let tlo = 1/flo
let t0 = v(t0_probe)[0]
let t1 = t0 + 2*tlo
let vd = v(vdda)[0]
let vc = v(vclk)[0]
let failures = 0

* Measure duty and 20-80% edges of every phase and LO net over two LO periods
let rise_max = 0
let fall_max = 0
let duty_err_max = 0
foreach net ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
  if $net eq 'lo0' or $net eq 'lo1' or $net eq 'lo2' or $net eq 'lo3' or $net eq 'lo4' or $net eq 'lo5' or $net eq 'lo6' or $net eq 'lo7'
    let vs = vc
  else
    let vs = vd
  end
  let vh = vs/2
  let v2 = 0.2*vs
  let v8 = 0.8*vs
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let tf2 = -1
  let tr3 = -1
  let trs = -1
  let tfs = -1
  meas tran tr1 when v($net)=$&vh rise=1 td=$&t0
  meas tran tr2 when v($net)=$&vh rise=2 td=$&t0
  meas tran tr3 when v($net)=$&vh rise=3 td=$&t0
  if tr1 > 0
    let ta = tr1
    meas tran tf1 when v($net)=$&vh fall=1 td=$&ta
  end
  if tr2 > 0
    let ta = tr2
    meas tran tf2 when v($net)=$&vh fall=1 td=$&ta
  end
  if tr1 > 0 and tf1 > 0
    let ta = tr1 - tlo/8
    let tb = tf1 - tlo/8
    meas tran trs trig v($net) val=$&v2 rise=1 td=$&ta targ v($net) val=$&v8 rise=1 td=$&ta
    meas tran tfs trig v($net) val=$&v8 fall=1 td=$&tb targ v($net) val=$&v2 fall=1 td=$&tb
  end
  if tr1 < 0 or tr2 < 0 or tr3 < 0 or tf1 < 0 or tf2 < 0 or trs < 0 or tfs < 0
    echo "measure failed on $net"
    let failures = failures + 1
  else
    let duty = 100*((tf1 - tr1) + (tf2 - tr2))/(tr3 - tr1)
    let rise_ps = trs*1e12
    let fall_ps = tfs*1e12
    echo "duty_$net = $&duty"
    echo "rise_ps_$net = $&rise_ps"
    echo "fall_ps_$net = $&fall_ps"
    if abs(duty - 50) > duty_err_max
      let duty_err_max = abs(duty - 50)
    end
    if $net eq 'lo0' or $net eq 'lo1' or $net eq 'lo2' or $net eq 'lo3' or $net eq 'lo4' or $net eq 'lo5' or $net eq 'lo6' or $net eq 'lo7'
      if rise_ps > rise_max
        let rise_max = rise_ps
      end
      if fall_ps > fall_max
        let fall_max = fall_ps
      end
    end
  end
end

* Compare each LO edge with ideal T/8 spacing from lo0, averaged over two periods
let te = vector(8)
let tfe = vector(8)
let tref = -1
meas tran tref when v(lo0)=$&vh rise=1 td=$&t0
let ta = tref - tlo/16
let k = 0
foreach net lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
  let tx1 = -1
  let tx2 = -1
  let ty1 = -1
  let ty2 = -1
  meas tran tx1 when v($net)=$&vh rise=1 td=$&ta
  meas tran tx2 when v($net)=$&vh rise=2 td=$&ta
  if tx1 > 0
    let tb = tx1
    meas tran ty1 when v($net)=$&vh fall=1 td=$&tb
    meas tran ty2 when v($net)=$&vh fall=2 td=$&tb
  end
  if tref < 0 or tx1 < 0 or tx2 < 0 or ty1 < 0 or ty2 < 0
    echo "edge measure failed on $net"
    let failures = failures + 1
  end
  let te[k] = (tx1 + tx2 - tlo)/2 - tref - k*tlo/8
  let tfe[k] = (ty1 + ty2 - tlo)/2 - tref - k*tlo/8 - tlo/2
  let k = k + 1
end
let te = te - mean(te)
let tfe = tfe - mean(tfe)
let skew_ps = 1e12*vecmax(abs(te))
let skew_pp_ps = 1e12*(vecmax(te) - vecmin(te))
let skew_fall_ps = 1e12*vecmax(abs(tfe))

* Worst of all sixteen edges against its slot
let edges = vector(16)
let k = 0
while k < 8
  let edges[k] = te[k]
  let edges[k + 8] = tfe[k]
  let k = k + 1
end
let edge_skew_ps = 1e12*vecmax(abs(edges))
let k = 0
foreach net lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7
  let ek = te[k]*1e12
  let fk = tfe[k]*1e12
  echo "rise_err_ps_$net = $&ek"
  echo "fall_err_ps_$net = $&fk"
  let k = k + 1
end

* Average the supply power over two LO periods
let pdda = -v(vdda)*i(vdda)
let pbuf = -v(vdda)*i(vdda_ck)
let pclk = -v(vclk)*i(vclk)
meas tran pdda_avg avg pdda from=$&t0 to=$&t1
meas tran pbuf_avg avg pbuf from=$&t0 to=$&t1
meas tran pclk_avg avg pclk from=$&t0 to=$&t1
let clkbuf_mw = pbuf_avg*1e3
let counter_mw = pdda_avg*1e3
let vdda_mw = clkbuf_mw + counter_mw
let vclk_mw = pclk_avg*1e3
let power_mw = vdda_mw + vclk_mw

echo "rise_ps_max = $&rise_max"
echo "fall_ps_max = $&fall_max"
echo "duty_err_max = $&duty_err_max"
echo "skew_ps = $&skew_ps"
echo "skew_pp_ps = $&skew_pp_ps"
echo "skew_fall_ps = $&skew_fall_ps"
if failures = 0
  echo "edge_skew_ps = $&edge_skew_ps"
end
echo "clkbuf_mw = $&clkbuf_mw"
echo "counter_mw = $&counter_mw"
echo "vdda_mw = $&vdda_mw"
echo "vclk_mw = $&vclk_mw"
echo "power_mw = $&power_mw"
echo "measure_failures = $&failures"
.endc
.end
