gosweave core, static switch share and branch ratio
.param bb_top=0.5
.param drop=0.02

* Gates, static
vlo0 lo0 0 0
vlo1 lo1 0 0
vlo2 lo2 0 0
vlo3 lo3 0 0
vlo4 lo4 0 0
vlo5 lo5 0 0
vlo6 lo6 0 0
vlo7 lo7 0 0

* Baseband and sum nodes from stiff sources
* The sum nodes sit just below the baseband top, so every conducting switch has both
* terminals near 0.5 V, where its overdrive is least.
vbb_ip bb_ip 0 {bb_top}
vbb_in bb_in 0 {bb_top}
vbb_qp bb_qp 0 {bb_top}
vbb_qn bb_qn 0 {bb_top}
vsum_p sum_p 0 {bb_top - drop}
vsum_n sum_n 0 {bb_top - drop}

xcore lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 bb_ip bb_in bb_qp bb_qn sum_p sum_n 0 core

* Record values for .control
vprobe_top top_probe 0 {bb_top}
vprobe_drop drop_probe 0 {drop}
vprobe_clk clk_probe 0 {vclk}

.control
set num_threads=1
op
let top_value = v(top_probe)
let drop_value = v(drop_probe)
let lower_value = top_value - drop_value
let high_value = v(clk_probe)
set top = "$&top_value"
set lower = "$&lower_value"
set drop = "$&drop_value"
set high = "$&high_value"

* Keep results in the constants plot, which outlives each operating point
setplot const
let quad_gate = vector(6)
let quad_gate[0] = 7
let quad_gate[1] = 0
let quad_gate[2] = 1
let quad_gate[3] = 1
let quad_gate[4] = 2
let quad_gate[5] = 3
let quad_units = vector(6)
let quad_units[0] = 5
let quad_units[1] = 7
let quad_units[2] = 5
let quad_units[3] = 5
let quad_units[4] = 7
let quad_units[5] = 5
let g_p = vector(6)
let g_n = vector(6)
let runit = vector(6)

* Walk each quad alone, so each sum node current is one branch
* The other path's baseband pair sits at the sum level and carries no current.
let q = 0
repeat 6
  let gate = quad_gate[q]
  alter vlo0 dc = 0
  alter vlo1 dc = 0
  alter vlo2 dc = 0
  alter vlo3 dc = 0
  alter vlo7 dc = 0
  if gate = 0
    alter vlo0 dc = $high
  end
  if gate = 1
    alter vlo1 dc = $high
  end
  if gate = 2
    alter vlo2 dc = $high
  end
  if gate = 3
    alter vlo3 dc = $high
  end
  if gate = 7
    alter vlo7 dc = $high
  end
  if q < 3
    alter vbb_ip dc = $top
    alter vbb_in dc = $top
    alter vbb_qp dc = $lower
    alter vbb_qn dc = $lower
  else
    alter vbb_ip dc = $lower
    alter vbb_in dc = $lower
    alter vbb_qp dc = $top
    alter vbb_qn dc = $top
  end
  op
  let ip_value = i(vsum_p)
  let in_value = i(vsum_n)
  set ip_branch = "$&ip_value"
  set in_branch = "$&in_value"
  setplot const
  let g_p[q] = $ip_branch/$drop
  let g_n[q] = $in_branch/$drop
  let runit[q] = quad_units[q]/g_p[q]
  let q = q + 1
end

* Read the switch share with lo0..lo3 high, then with lo4..lo7 high
alter vbb_ip dc = $top
alter vbb_in dc = $top
alter vbb_qp dc = $top
alter vbb_qn dc = $top
alter vlo0 dc = $high
alter vlo1 dc = $high
alter vlo2 dc = $high
alter vlo3 dc = $high
alter vlo7 dc = 0
op
let drop = $drop
let share = 0
let branch = abs(v(xcore.im45_p) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.i0_p) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.ip45_p) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.qp45_p) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.q90_p) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.qp135_p) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.im45_n) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.i0_n) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.ip45_n) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.qp45_n) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.q90_n) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.qp135_n) - v(sum_n))/drop
if branch > share
  let share = branch
end
set share_a = "$&share"

alter vlo0 dc = 0
alter vlo1 dc = 0
alter vlo2 dc = 0
alter vlo3 dc = 0
alter vlo4 dc = $high
alter vlo5 dc = $high
alter vlo6 dc = $high
alter vlo7 dc = $high
op
let drop = $drop
let share = 0
let branch = abs(v(xcore.im45_p) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.i0_p) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.ip45_p) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.qp45_p) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.q90_p) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.qp135_p) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.im45_n) - v(sum_n))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.i0_n) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.ip45_n) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.qp45_n) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.q90_n) - v(sum_p))/drop
if branch > share
  let share = branch
end
let branch = abs(v(xcore.qp135_n) - v(sum_p))/drop
if branch > share
  let share = branch
end
set share_b = "$&share"

* Figures
setplot const
let switch_share_pct = 100*$share_a
if $share_b > $share_a
  let switch_share_pct = 100*$share_b
end
let r_unit_ohm = mean(runit)
let errs = vector(8)
let errs[0] = 100*abs((g_p[0]/g_p[1])*7/5 - 1)
let errs[1] = 100*abs((g_p[2]/g_p[1])*7/5 - 1)
let errs[2] = 100*abs((g_p[3]/g_p[4])*7/5 - 1)
let errs[3] = 100*abs((g_p[5]/g_p[4])*7/5 - 1)
let errs[4] = 100*abs((g_n[0]/g_n[1])*7/5 - 1)
let errs[5] = 100*abs((g_n[2]/g_n[1])*7/5 - 1)
let errs[6] = 100*abs((g_n[3]/g_n[4])*7/5 - 1)
let errs[7] = 100*abs((g_n[5]/g_n[4])*7/5 - 1)
let ratio_error_pct = vecmax(errs)
echo "switch_share_pct = $&switch_share_pct"
echo "r_unit_ohm = $&r_unit_ohm"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
