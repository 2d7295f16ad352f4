# Weighted switching core

drc off
snap internal
load core -silent

# Build the arrays and buses from one stacked plan, in um, with x = 0 on the array axis
set switch_pitch 2.4
set res_pitch 2.8
set track_pitch 0.9
set branch_pitch 1.8
# Keep branch tracks just wider than the via pads on them, so that two pads closer than 0.3 um leave no notch
set branch_half 0.17
set y_switch_top 10.5
set y_switch_bottom -10.5
set y_branch_edge 11.7
set res_head 13.5
set y_res [expr {$y_branch_edge + 13 * $branch_pitch + 1.1 + $res_head}]
set y_bb [expr {$y_res + 15.5}]
set x_inner 112.9
set y_inner_top [expr {$y_res + 23.7}]
set y_inner_bottom [expr {-$y_branch_edge - 13 * $branch_pitch - 1.1}]

set quads {im45 5 lo7 lo3 i0 7 lo0 lo4 ip45 5 lo1 lo5 qp45 5 lo1 lo5 q90 7 lo2 lo6 qp135 5 lo3 lo7}
# Stack branch tracks in the order of the phase that ties each to sum_p, so that neighbours are ties
# at the same phase or 45 degrees apart and little charge crosses their coupling at an LO edge
set branch_order {im45_p qp135_n i0_p ip45_p qp45_p q90_p qp135_p im45_n i0_n ip45_n qp45_n q90_n}
set bb_order {bb_ip bb_in bb_qp bb_qn}
set feed {im45 {bb_ip bb_in} i0 {bb_ip bb_in} ip45 {bb_ip bb_in} qp45 {bb_qp bb_qn} q90 {bb_qp bb_qn} qp135 {bb_qp bb_qn}}

# List the LO bus from the top: every phase lies between two vss shields
set lo_bus {sum_p vss}
foreach phase {0 1 2 3 4 5 6 7} { lappend lo_bus lo$phase vss }
lappend lo_bus sum_n
set lo_count [llength $lo_bus]

proc lo_y {net} {
    global lo_bus
    return [index_y [lsearch $lo_bus $net]]
}
proc index_y {index} {
    global lo_count track_pitch
    return [expr {(($lo_count - 1) / 2.0 - $index) * $track_pitch}]
}
proc branch_y {net bottom} {
    global branch_order branch_pitch y_branch_edge
    set k [lsearch $branch_order $net]
    if {$bottom} { return [expr {-$y_branch_edge - ($k + 1) * $branch_pitch}] }
    return [expr {$y_branch_edge + (12 - $k) * $branch_pitch}]
}
proc bb_y {net} {
    global bb_order track_pitch y_bb
    return [expr {$y_bb + (2 * [lsearch $bb_order $net] + 1) * $track_pitch}]
}

# Paint helpers: metal at once, cuts at the end so that later metal never covers them
set cuts {}
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}
proc cut {layer x0 y0 x1 y1} { lappend ::cuts [list $layer $x0 $y0 $x1 $y1] }
proc via1 {x y} {
    rect m1 [expr {$x-0.13}] [expr {$y-0.165}] [expr {$x+0.13}] [expr {$y+0.165}]
    rect m2 [expr {$x-0.165}] [expr {$y-0.13}] [expr {$x+0.165}] [expr {$y+0.13}]
    cut via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    rect m3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    cut via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    rect m4 [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
    cut via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
proc track {x0 x1 y {half 0.2}} { rect m3 $x0 [expr {$y-$half}] $x1 [expr {$y+$half}] }

# Map unit coordinates; a unit turned by 180 degrees negates both
proc at {ux uy turned x y} {
    if {$turned} { return [list [expr {$ux-$x}] [expr {$uy-$y}]] }
    return [list [expr {$ux+$x}] [expr {$uy+$y}]]
}
proc urect {layer ux uy turned x0 y0 x1 y1} {
    lassign [at $ux $uy $turned $x0 $y0] ax ay
    lassign [at $ux $uy $turned $x1 $y1] bx by
    rect $layer $ax $ay $bx $by
}
proc uvia1 {ux uy turned x y} { via1 {*}[at $ux $uy $turned $x $y] }

# Generate one unit of each device from the kit and keep only the cell
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt gen_switch w 2 l 0.15 nf 2 guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 gen_res w 1.41 l 25 guard 0
set cellname(switch) [lsearch -inline [cellname list children core] *nfet_01v8_lvt*]
set cellname(res) [lsearch -inline [cellname list children core] *res_high_po*]
foreach instance {gen_switch gen_res} {
    select cell $instance
    delete
}
select clear

# Spread each kind's pairs evenly over the free slots
proc spread {counts slots} {
    set keyed {}
    set index 0
    foreach {name count} $counts {
        for {set i 0} {$i < $count} {incr i} {
            lappend keyed [list [expr {($i + 0.5) / $count}] $index $name]
        }
        incr index
    }
    set result {}
    foreach item [lsort -real -index 0 [lsort -integer -index 1 $keyed]] slot $slots {
        lappend result $slot [lindex $item 2]
    }
    return $result
}

# Place resistors: 68 slots mirrored about x = 0, the odd unit of each p and n pair next to the axis
set res_pairs {}
set res_odd {}
foreach {quad n phase_a phase_b} $quads {
    lappend res_pairs ${quad}_p [expr {$n / 2}] ${quad}_n [expr {$n / 2}]
    if {$n == 5} { set res_odd [linsert $res_odd 0 $quad] } else { lappend res_odd $quad }
}
array unset res_slot
set side 0
foreach quad $res_odd slot {33 32 31 30 29 28} {
    if {$side} { set res_slot($slot) ${quad}_n; set res_slot([expr {67 - $slot}]) ${quad}_p
    } else { set res_slot($slot) ${quad}_p; set res_slot([expr {67 - $slot}]) ${quad}_n }
    set side [expr {1 - $side}]
}
set free {}
for {set s 0} {$s < 28} {incr s} { lappend free $s }
foreach {slot branch} [spread $res_pairs $free] {
    set res_slot($slot) $branch
    set res_slot([expr {67 - $slot}]) $branch
}

# Place switches one phase to a column in both rows, so that a long gate stub runs only beside its own phase.
# Each phase takes five mirrored column pairs in cyclic order, and a bottom unit is the point image of a top one.
set phase_cycle {2 3 4 5 6 7 0 1}
array unset switch_slot
foreach phase {0 1 2 3 4 5 6 7} { set phase_slots($phase) {} }
for {set s 39} {$s >= 0} {incr s -1} {
    set phase [lindex $phase_cycle [expr {$s % 8}]]
    lappend phase_slots($phase) $s [expr {79 - $s}]
}
foreach phase {0 1 2 3 4 5 6 7} {
    set odd {}
    set pairs {}
    foreach {quad n phase_a phase_b} $quads {
        if {$phase_a eq "lo$phase"} { set kinds [list ${quad}_pp ${quad}_nn] } elseif {$phase_b eq "lo$phase"} {
            set kinds [list ${quad}_np ${quad}_pn] } else continue
        lappend odd {*}$kinds
        for {set i 0} {$i < $n / 2} {incr i} { lappend pairs {*}$kinds }
    }
    if {$phase % 2 == 0} {
        lappend odd dummy_lo${phase}_p dummy_lo${phase}_n
        lappend pairs dummy_lo${phase}_p dummy_lo${phase}_n
    }
    set slots $phase_slots($phase)
    foreach {top bottom} $odd slot [lrange $slots 0 1] {
        set switch_slot(0,$slot) $top
        set switch_slot(1,[expr {79 - $slot}]) $bottom
    }
    foreach kind $pairs slot [lrange $slots 2 end] {
        set switch_slot(0,$slot) $kind
        set switch_slot(1,[expr {79 - $slot}]) $kind
    }
}

# Resolve each switch kind to its gate, sum node and branch node
proc switch_nets {kind} {
    global quads
    if {[regexp {^dummy_(lo[0-9])_([pn])$} $kind -> phase sum]} { return [list $phase sum_$sum {}] }
    regexp {^(.*)_(pp|pn|nn|np)$} $kind -> quad role
    set phase_a [lindex $quads [expr {[lsearch $quads $quad] + 2}]]
    set phase_b [lindex $quads [expr {[lsearch $quads $quad] + 3}]]
    switch $role {
        pp { return [list $phase_a sum_p ${quad}_p] }
        pn { return [list $phase_b sum_n ${quad}_p] }
        nn { return [list $phase_a sum_n ${quad}_n] }
        np { return [list $phase_b sum_p ${quad}_n] }
    }
}

# Track how far each branch reaches along its upper and lower bus
proc reach {branch bottom x} {
    global span
    set key $branch,$bottom
    if {![info exists span($key)]} { set span($key) [list $x $x]; return }
    lassign $span($key) low high
    set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
}

# Draw one switch unit: gate loop, source strap and the stubs to its buses
array set used {}
proc switch_unit {column row kind} {
    global cellname switch_pitch y_switch_top y_switch_bottom used stub
    set ux [expr {($column - 41.5) * $switch_pitch}]
    set turned $row
    set uy [expr {$row ? $y_switch_bottom : $y_switch_top}]
    set orient [expr {$turned ? 180 : 0}]
    getcell $cellname(switch) $orient child 0 0 parent ${ux}um ${uy}um
    if {$kind ne "edge"} {
        set index [incr used($kind)]
        if {[regexp {^dummy_(.*)$} $kind -> rest]} { identify xd_$rest$index } else { identify xs_$kind$index }
    }
    select clear

    # Join both gate contacts around the left source
    urect m1 $ux $uy $turned -0.385 -1.47 -0.095 -1.14
    urect m1 $ux $uy $turned -1.0 -1.47 -0.095 -1.2
    urect m1 $ux $uy $turned -1.0 -1.47 -0.8 1.6
    urect m1 $ux $uy $turned -1.0 1.3 0.385 1.6
    uvia1 $ux $uy $turned -0.24 -1.305

    # Strap both sources on metal2
    uvia1 $ux $uy $turned -0.48 -0.3
    uvia1 $ux $uy $turned 0.48 -0.3
    urect m2 $ux $uy $turned -1.03 -0.43 0.645 -0.17

    if {$kind eq "edge"} {
        uvia1 $ux $uy $turned 0 -0.3
        urect m2 $ux $uy $turned -0.37 -1.435 -0.11 -0.17
        return
    }
    lassign [switch_nets $kind] gate sum branch

    # Run gate and source stubs into the LO bus
    set gy [lo_y $gate]
    lassign [at $ux $uy $turned -0.24 -1.305] sx sy
    rect m2 [expr {$sx-0.13}] $sy [expr {$sx+0.13}] $gy
    via2 $sx $gy
    set stub($gate) [expr {$stub($gate) + abs($gy - $sy)}]
    set syy [lo_y $sum]
    lassign [at $ux $uy $turned -0.9 -0.3] sx sy
    rect m2 [expr {$sx-0.13}] $sy [expr {$sx+0.13}] $syy
    via2 $sx $syy
    set stub($sum) [expr {$stub($sum) + abs($syy - $sy)}]

    # Tie a gate dummy's drain to its sum node, or stack a real drain up to metal4
    if {$branch eq ""} {
        uvia1 $ux $uy $turned 0 -0.3
        return
    }
    lassign [at $ux $uy $turned 0 0.4] dx dy
    via1 $dx $dy
    via2 $dx $dy
    rect m3 [expr {$dx-0.25}] [expr {$dy-0.25}] [expr {$dx+0.25}] [expr {$dy+0.25}]
    set by [branch_y $branch $turned]
    reach $branch $turned $dx
    rect m4 [expr {$dx-0.17}] [expr {$dy-0.17}] [expr {$dx+0.17}] $by
    via3 $dx $dy
    via3 $dx $by
}

foreach net $lo_bus { set stub($net) 0.0 }
for {set row 0} {$row < 2} {incr row} {
    foreach column {0 1 82 83} { switch_unit $column $row edge }
    for {set s 0} {$s < 80} {incr s} { switch_unit [expr {$s + 2}] $row $switch_slot($row,$s) }
}

# Draw resistor units; the two at each end are vss dummies
proc res_unit {column branch} {
    global cellname res_pitch y_res res_head feed used
    set ux [expr {($column - 35.5) * $res_pitch}]
    getcell $cellname(res) child 0 0 parent ${ux}um ${y_res}um
    if {$branch eq ""} { select clear; return }
    identify xr_$branch[incr used($branch)]
    select clear
    regexp {^(.*)_([pn])$} $branch -> quad side
    set bb [lindex [dict get $feed $quad] [expr {$side eq "n"}]]
    set top [expr {$y_res + $res_head}]
    set bottom [expr {$y_res - $res_head}]
    via1 $ux $top
    rect m2 [expr {$ux-0.13}] $top [expr {$ux+0.13}] [bb_y $bb]
    via2 $ux [bb_y $bb]
    via1 $ux $bottom
    reach $branch 0 $ux
    rect m2 [expr {$ux-0.13}] $bottom [expr {$ux+0.13}] [branch_y $branch 0]
    via2 $ux [branch_y $branch 0]
}
foreach column {0 1 70 71} { res_unit $column "" }
for {set s 0} {$s < 68} {incr s} { res_unit [expr {$s + 2}] $res_slot($s) }

# Lay the buses: LO bus, baseband bus and both branch buses
set x_bus [expr {$x_inner - 0.5}]
set x_ring [expr {$x_inner + 1.4}]
# Shield the LO phases and baseband inputs, and close each branch bus with a vss track on both sides
set shields {}
set index 0
foreach net $lo_bus {
    if {$net eq "vss"} { lappend shields [index_y $index] } else { track -$x_bus $x_bus [index_y $index] }
    incr index
}
foreach net $bb_order { track -$x_bus $x_bus [bb_y $net] }
for {set j 0} {$j <= [llength $bb_order]} {incr j} { lappend shields [expr {$y_bb + 2 * $j * $track_pitch}] }
foreach sign {1 -1} {
    lappend shields [expr {$sign * $y_branch_edge}] [expr {$sign * ($y_branch_edge + 13 * $branch_pitch)}]
}
foreach y $shields { track -$x_ring $x_ring $y }
# Join each branch's two tracks with one metal4 spine in a column gap near the axis, p to the left and n to the right.
# Each track ends at its outermost unit, because every micron of branch wire adds charge that the switches
# dump into the sum nodes at the LO edges.
set k 0
foreach net $branch_order {
    regexp {^(.*)_([pn])$} $net -> quad side
    set x [expr {($side eq "n" ? 1 : -1) * ([lsearch $quads $quad] / 4 + 1) * $switch_pitch}]
    foreach bottom {0 1} {
        reach $net $bottom $x
        lassign $span($net,$bottom) low high
        track [expr {$low - 0.25}] [expr {$high + 0.25}] [branch_y $net $bottom] $branch_half
    }
    rect m4 [expr {$x-0.2}] [branch_y $net 1] [expr {$x+0.2}] [branch_y $net 0]
    via3 $x [branch_y $net 0]
    via3 $x [branch_y $net 1]
    incr k
}

# Draw the substrate tap ring on vss
set ring {}
foreach sign {-1 1} {
    set a [expr {$sign * $x_inner}]
    set b [expr {$sign * ($x_inner + 0.5)}]
    lappend ring [list $a [expr {$y_inner_bottom - 1.8}] $b [expr {$y_inner_top + 1.8}] x $sign]
    set a [expr {$sign > 0 ? $y_inner_top : $y_inner_bottom}]
    set b [expr {$a + $sign * 0.5}]
    lappend ring [list [expr {-$x_inner - 1.8}] $a [expr {$x_inner + 1.8}] $b y $sign]
}
foreach side $ring {
    lassign $side x0 y0 x1 y1 axis sign
    rect psd $x0 $y0 $x1 $y1
    if {$axis eq "x"} {
        rect li $x0 $y0 [expr {$x1 + $sign * 0.7}] $y1
        rect m1 [expr {$x0 + $sign * 0.6}] $y0 [expr {$x0 + $sign * 1.8}] $y1
        cut psc [expr {$x0 + $sign * 0.12}] [expr {$y_inner_bottom + 0.2}] [expr {$x0 + $sign * 0.38}] [expr {$y_inner_top - 0.2}]
        cut viali [expr {$x0 + $sign * 0.7}] [expr {$y_inner_bottom + 0.2}] [expr {$x0 + $sign * 1.0}] [expr {$y_inner_top - 0.2}]
    } else {
        rect li $x0 $y0 $x1 [expr {$y1 + $sign * 0.7}]
        rect m1 $x0 [expr {$y0 + $sign * 0.6}] $x1 [expr {$y0 + $sign * 1.8}]
        cut psc [expr {-$x_inner + 0.2}] [expr {$y0 + $sign * 0.12}] [expr {$x_inner - 0.2}] [expr {$y0 + $sign * 0.38}]
        cut viali [expr {-$x_inner + 0.2}] [expr {$y0 + $sign * 0.7}] [expr {$x_inner - 0.2}] [expr {$y0 + $sign * 1.0}]
    }
}

# Run a tap strip along the outer side of each switch row, to keep every n-diffusion within 15 um of a tap
foreach y [list [expr {$y_switch_top + 1.9}] [expr {$y_switch_bottom - 1.9}]] {
    rect psd -$x_inner $y $x_inner [expr {$y + ($y > 0 ? 0.5 : -0.5)}]
    rect li [expr {-$x_inner - 0.5}] $y [expr {$x_inner + 0.5}] [expr {$y + ($y > 0 ? 0.5 : -0.5)}]
    cut psc [expr {-$x_inner + 0.2}] [expr {$y + ($y > 0 ? 0.12 : -0.12)}] [expr {$x_inner - 0.2}] [expr {$y + ($y > 0 ? 0.38 : -0.38)}]
}

# Tie shields and dummies to the ring
foreach y $shields {
    foreach x [list -$x_ring $x_ring] {
        via2 $x $y
        via1 $x $y
    }
}
foreach uy [list [expr {$y_switch_top - 0.3}] [expr {$y_switch_bottom + 0.3}]] {
    set edge [expr {(1 - 41.5) * $switch_pitch}]
    rect m2 -$x_ring [expr {$uy-0.13}] [expr {$edge+1.03}] [expr {$uy+0.13}]
    rect m2 [expr {-$edge-1.03}] [expr {$uy-0.13}] $x_ring [expr {$uy+0.13}]
    via1 -$x_ring $uy
    via1 $x_ring $uy
}
foreach y [list [expr {$y_res + $res_head}] [expr {$y_res - $res_head}]] {
    set edge [expr {(1 - 35.5) * $res_pitch}]
    rect m1 [expr {-$x_ring - 0.4}] [expr {$y-0.3}] [expr {$edge+0.655}] [expr {$y+0.3}]
    rect m1 [expr {-$edge-0.655}] [expr {$y-0.3}] [expr {$x_ring + 0.4}] [expr {$y+0.3}]
}

# Cut every contact now that the metal is down
foreach item $cuts { rect {*}$item }

# Label the ports on metal
proc port_label {name layer x y} {
    box values [expr {$x-0.1}]um [expr {$y-0.1}]um [expr {$x+0.1}]um [expr {$y+0.1}]um
    label $name c $layer
    port make
}
foreach phase {0 1 2 3 4 5 6 7} { port_label lo$phase met3 [expr {-$x_bus + 0.3}] [lo_y lo$phase] }
foreach net $bb_order { port_label $net met3 [expr {-$x_bus + 0.3}] [bb_y $net] }
port_label sum_p met3 [expr {$x_bus - 0.3}] [lo_y sum_p]
port_label sum_n met3 [expr {$x_bus - 0.3}] [lo_y sum_n]
port_label vss met1 [expr {-$x_ring}] 0

# Print the placement and each branch's centroid offset from the array axis
set line "resistors:"
for {set s 0} {$s < 68} {incr s} { append line " $res_slot($s)" }
puts $line
for {set row 0} {$row < 2} {incr row} {
    set line "switch row $row:"
    for {set s 0} {$s < 80} {incr s} { append line " $switch_slot($row,$s)" }
    puts $line
}
foreach branch $branch_order {
    set sum 0.0
    set n 0
    for {set s 0} {$s < 68} {incr s} {
        if {$res_slot($s) eq $branch} { set sum [expr {$sum + ($s - 33.5) * $res_pitch}]; incr n }
    }
    puts [format "centroid %-8s resistors %d  dx %+.3f um" $branch $n [expr {$sum / $n}]]
}
foreach kind [lsort [array names used]] {
    if {[string match *_p $kind] || [string match *_n $kind]} { if {![string match dummy* $kind]} continue }
    set sx 0.0; set sy 0.0; set n 0
    for {set row 0} {$row < 2} {incr row} {
        for {set s 0} {$s < 80} {incr s} {
            if {$switch_slot($row,$s) ne $kind} continue
            set sx [expr {$sx + ($s + 2 - 41.5) * $switch_pitch}]
            set sy [expr {$sy + ($row ? $y_switch_bottom : $y_switch_top)}]
            incr n
        }
    }
    puts [format "centroid %-14s switches %d  dx %+.3f um  dy %+.3f um" $kind $n [expr {$sx / $n}] [expr {$sy / $n}]]
}

foreach net $branch_order {
    lassign $span($net,0) upper_low upper_high
    lassign $span($net,1) lower_low lower_high
    puts [format "wire %-8s upper %.1f um  lower %.1f um" $net [expr {$upper_high - $upper_low}] [expr {$lower_high - $lower_low}]]
}
foreach net [lsort [array names stub]] {
    if {$net eq "vss"} continue
    puts [format "wire %-6s track %.1f um  stubs %.1f um  total %.1f um" $net [expr {2 * $x_bus}] $stub($net) [expr {2 * $x_bus + $stub($net)}]]
}

# Write the GDS and keep the views under build/layout
select top cell
lassign [box size] width height
puts [format "core size %.2f x %.2f um" [expr {$width / 200.0}] [expr {$height / 200.0}]]
file mkdir build/layout
gds write build/layout/core.gds
cd build/layout
cellname delete (UNNAMED)
writeall force
quit -noprompt
