#!/usr/bin/env tclsh
# Substrate mesh under the drawn core and the logic beside it, typed out as SPICE
# tclsh layout/substrate_network.tcl build/layout/column_core_flat.mag benches/substrate_network.spice

lassign $argv drawing output
if {$drawing eq "" || $output eq ""} {
    error "usage: substrate_network.tcl FLAT_MAG OUTPUT_SPICE"
}

# Material and floorplan
set rho 1.0e5                ;# p-substrate, 10 ohm cm in ohm um
set eps 1.036e-16            ;# silicon, 11.7 x 8.854e-18 F/um
set sheet 3816.0             ;# p-well sheet resistance (kit sw_pw_rs), ohm/sq
set well_depth 1.0           ;# p-well depth, um
set layers {25.0}             ;# bulk slab under the p-well, um
set logic_size 100.0
set logic_gap 20.0
set logic_gates 800          ;# 60% of 100 um x 100 um in cells of 7.5 um2
set gate_c0 1.5e-15          ;# NMOS drain 0.7 fF and 20 um of m1 over field 0.8 fF
set logic_tap 1700.0         ;# one tap cell into the p-well around it
set tap_pitch [expr {14.0*2.72}]
set rail_r 12.5              ;# 200 um of 2 um m1 at 0.125 ohm/sq
set rail_l 0.2e-9            ;# 1 nH/mm of on-chip rail

# Grid
# 2 um over the ring and its groups, then each cell twice the last one out to
# the mesh's edges, at most 25 um, so the mesh stays small enough to simulate
# beside the latch at every read.
set pitch_pair 2.0
set growth 2.0
set pitch_most 25.0
set margin 20.0

# Read the flattened drawing
set handle [open $drawing]
set text [read $handle]
close $handle
# Units are 0.01 um unless a magscale line says otherwise
set scale 0.01
set layer ""
array set shapes {}
set labels {}
foreach line [split $text \n] {
    switch -regexp -matchvar match -- $line {
        {^magscale (\d+) (\d+)} {
            set scale [expr {0.01*[lindex $match 1]/double([lindex $match 2])}]
        }
        {^<< (\w+) >>} {
            set layer [lindex $match 1]
        }
        {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} {
            lappend shapes($layer) [lmap value [lrange $match 1 4] {expr {$value*$scale}}]
        }
        {^flabel (\w+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} {
            lassign $match - label_layer x1 y1 x2 y2 name
            # flattening prefixes the instance path
            set name [lindex [split $name ./] end]
            lappend labels $label_layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value*$scale}}] $name
        }
    }
}
foreach needed {isosubstrate psubdiff nmos} {
    if {![info exists shapes($needed)]} {
        error "$drawing: no $needed shapes"
    }
}

proc inside {point box} {
    lassign $point x y
    lassign $box x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}

proc centre {box} {
    lassign $box x1 y1 x2 y2
    list [expr {($x1+$x2)/2.0}] [expr {($y1+$y2)/2.0}]
}

proc bounds {boxes} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach box $boxes {
        lassign $box a b c d
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]
        set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$d)}]
    }
    list $x1 $y1 $x2 $y2
}

# Finger groups
# Each substrate-cut region carries its net's name as a label on isosub.
set regions {}
foreach box $shapes(isosubstrate) {
    set name ""
    foreach {label_layer label_box label} $labels {
        if {$label_layer eq "isosubstrate" && [inside [centre $label_box] $box]} {
            set name $label
        }
    }
    if {$name ni {SUBA SUBB}} {
        error "substrate-cut region $box carries no SUBA or SUBB label"
    }
    lappend regions $box $name
}
if {[llength $regions] != 8} {
    error "expected four substrate-cut regions, found [expr {[llength $regions]/2}]"
}

# Taps, split into the ring and the finger groups' own
set ring {}
set group_taps {}
foreach box $shapes(psubdiff) {
    set owner ""
    foreach {region name} $regions {
        if {[inside [centre $box] $region]} {set owner $region}
    }
    if {$owner eq ""} {
        lappend ring $box
    } else {
        lappend group_taps $box $owner
    }
}
if {[llength $ring] == 0} {
    error "no guard-ring tap outside the substrate-cut regions"
}
foreach {region name} $regions {
    if {$region ni $group_taps} {
        error "substrate-cut region $region ($name) holds no tap"
    }
}

# NMOS outside the regions have their bodies on VSUB
set vsub_devices {}
foreach box $shapes(nmos) {
    set owned 0
    foreach {region name} $regions {
        if {[inside [centre $box] $region]} {set owned 1}
    }
    if {!$owned} {lappend vsub_devices $box}
}

# Floorplan
# The logic block sits east of the core, level with the latch pair.
set core [bounds [concat {*}[lmap layer [array names shapes] {set shapes($layer)}]]]
lassign $core core_x1 core_y1 core_x2 core_y2
set pair [bounds [concat $ring [dict keys $regions]]]
lassign $pair pair_x1 pair_y1 pair_x2 pair_y2
set pair_y [expr {($pair_y1+$pair_y2)/2.0}]
set logic [list [expr {$core_x2 + $logic_gap}] [expr {$pair_y - $logic_size/2}] \
                [expr {$core_x2 + $logic_gap + $logic_size}] [expr {$pair_y + $logic_size/2}]]
lassign $logic logic_x1 logic_y1 logic_x2 logic_y2
set fine [list [expr {$pair_x1-3}] [expr {$pair_y1-3}] [expr {$pair_x2+3}] [expr {$pair_y2+3}]]

# Grid lines, finest where the pair is, with extra lines at the logic's edges
proc lines {low high fine_low fine_high breaks} {
    global pitch_pair growth pitch_most
    set count [expr {max(1, int(ceil(($fine_high-$fine_low)/$pitch_pair - 1e-9)))}]
    set result {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend result [expr {$fine_low + ($fine_high-$fine_low)*$k/double($count)}]
    }
    foreach {start end direction} [list $fine_high $high 1 $fine_low $low -1] {
        set step $pitch_pair
        set at $start
        while {1} {
            set step [expr {min($step*$growth, $pitch_most)}]
            set at [expr {$at + $direction*$step}]
            if {$direction*($end - $at) < $step/2.0} break
            lappend result $at
        }
        lappend result $end
    }
    foreach break $breaks {
        set closest 1e9
        foreach line $result {set closest [expr {min($closest, abs($line-$break))}]}
        if {$closest > 1.0} {lappend result $break}
    }
    lsort -real -unique $result
}
set x_lines [lines [expr {[lindex $fine 0]-$margin}] $logic_x2 [lindex $fine 0] [lindex $fine 2] [list $logic_x1]]
set y_lines [lines [expr {min([lindex $fine 1]-$margin, $logic_y1)}] [expr {max([lindex $fine 3]+$margin, $logic_y2)}] \
                   [lindex $fine 1] [lindex $fine 3] {}]

# each node's share of the plane, from halfway to one neighbour to halfway to the next
proc shares {lines} {
    set count [llength $lines]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set here [lindex $lines $k]
        set low [expr {$k == 0 ? $here : ($here + [lindex $lines $k-1])/2.0}]
        set high [expr {$k == $count-1 ? $here : ($here + [lindex $lines $k+1])/2.0}]
        lappend result [list $low $high]
    }
    return $result
}
set x_shares [shares $x_lines]
set y_shares [shares $y_lines]
set x_spans [lmap share $x_shares {expr {[lindex $share 1] - [lindex $share 0]}}]
set y_spans [lmap share $y_shares {expr {[lindex $share 1] - [lindex $share 0]}}]
set columns [llength $x_lines]
set rows [llength $y_lines]

# Writer
set out {}
proc emit {line} {
    global out
    lappend out $line
}
proc value {number} {format %.4g $number}

set count(resistor) 0
set count(capacitor) 0
proc resistor {name a b ohms {note ""}} {
    global count
    incr count(resistor)
    if {[string is double -strict $ohms]} {set ohms [value $ohms]}
    emit "R$name $a $b $ohms[expr {$note ne "" ? " \$ $note" : ""}]"
}
proc bulk_resistor {name a b ohms tau {note ""}} {
    global count
    resistor $name $a $b $ohms $note
    incr count(capacitor)
    emit "C$name $a $b [value [expr {$tau/$ohms}]]"
}

set tau_bulk [expr {$rho*$eps}]
set tau_well [expr {$sheet*$well_depth*$eps}]

emit "* Substrate mesh under the Vilsa column core and the accelerator logic beside it"
emit "* Generated by layout/substrate_network.tcl from the flattened drawing; do not edit."
emit "*"
emit "* Lumped substrate coupling in the manner of Adan et al., Electromagnetic Coupling"
emit "* Effects in RFCMOS Circuits (Sections II and III): C0 from the switching logic into"
emit "* the substrate, bulk resistance to its taps, lateral resistance and capacitance on"
emit "* to the victim, here as a mesh so the potential falls off with distance."
emit "*"
emit "* Materials"
emit "*   rho     10 ohm cm = 1e5 ohm um, lightly doped p bulk; the PDK gives no bulk value"
emit "*   eps     11.7 x 8.854e-18 F/um; rho eps = [value [expr {$tau_bulk*1e12}]] ps"
emit "*   p-well  [value $sheet] ohm/sq (PDK sw_pw_rs), [value $well_depth] um deep, so its rho eps = [value [expr {$tau_well*1e12}]] ps"
emit "* Every bulk or well resistor R has its dielectric capacitance rho eps / R across it."
emit "*"
emit "* Floorplan, um, in the drawing's coordinates"
emit "*   core        [lmap v $core {value $v}]"
emit "*   ring box    [lmap v $pair {value $v}]"
emit "*   logic       [lmap v $logic {value $v}], [value $logic_size] um square, [value $logic_gap] um east of the core, level with the pair"
emit "*   grid        $columns x $rows lines, [value $pitch_pair] um over the ring box and 3 um around it, each"
emit "*               cell [value $growth] times the last beyond, at most [value $pitch_most] um, [value $margin] um past the ring box"
emit "*               to the west, to the logic's far edge east and over the logic's height"
emit "*   x lines     [lmap v $x_lines {value $v}]"
emit "*   y lines     [lmap v $y_lines {value $v}]"
emit "*   layers      p-well sheet, then bulk slabs of [join $layers {, }] um"
emit "* Under an n-well there is no p-well sheet; the well's own junction is in the extraction."
emit "*"
emit "* Parameters: ring = 1 keeps the guard ring's contacts and the VSUB rail, ring = 0 is"
emit "* the same mesh without them. side = 1 gives the finger groups nearer the logic to SUBA"
emit "* and the far ones to SUBB, a side-by-side pair, in place of the drawn common centroid."
emit ""
emit ".subckt substrate_network AGG LOGIC_VSS SUBA SUBB VSUB VSS ring=1 side=0"

# nodes under n-wells get no well sheet
proc in_well {x y} {
    global shapes
    if {![info exists shapes(nwell)]} {return 0}
    foreach box $shapes(nwell) {
        if {[inside [list $x $y] $box]} {return 1}
    }
    return 0
}

# Well sheet
emit ""
emit "* P-well sheet, lateral: R = Rsh dx / h between neighbours, h the node's share across"
set sheet_nodes 0
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        set well($i,$j) [expr {![in_well [lindex $x_lines $i] [lindex $y_lines $j]]}]
        incr sheet_nodes $well($i,$j)
    }
}
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        if {!$well($i,$j)} continue
        if {$i+1 < $columns && $well([expr {$i+1}],$j)} {
            set dx [expr {[lindex $x_lines $i+1]-[lindex $x_lines $i]}]
            set h [lindex $y_spans $j]
            bulk_resistor w_${i}_${j}_x w_${i}_$j w_[expr {$i+1}]_$j [expr {$sheet*$dx/$h}] $tau_well "dx [value $dx] h [value $h]"
        }
        if {$j+1 < $rows && $well($i,[expr {$j+1}])} {
            set dy [expr {[lindex $y_lines $j+1]-[lindex $y_lines $j]}]
            set h [lindex $x_spans $i]
            bulk_resistor w_${i}_${j}_y w_${i}_$j w_${i}_[expr {$j+1}] [expr {$sheet*$dy/$h}] $tau_well "dy [value $dy] h [value $h]"
        }
    }
}

# Bulk slabs
emit ""
emit "* Bulk slabs, lateral: R = rho dx / (h t); vertical: R = rho (t1/2 + t2/2) / (w h)"
emit "* The well sheet joins the first slab over half of that slab's thickness."
set above_half [expr {$well_depth/2.0}]
set level 0
foreach thickness $layers {
    incr level
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set node b${level}_${i}_$j
            if {$i+1 < $columns} {
                set dx [expr {[lindex $x_lines $i+1]-[lindex $x_lines $i]}]
                set h [lindex $y_spans $j]
                bulk_resistor b${level}_${i}_${j}_x $node b${level}_[expr {$i+1}]_$j [expr {$rho*$dx/($h*$thickness)}] $tau_bulk "dx [value $dx] h [value $h] t [value $thickness]"
            }
            if {$j+1 < $rows} {
                set dy [expr {[lindex $y_lines $j+1]-[lindex $y_lines $j]}]
                set h [lindex $x_spans $i]
                bulk_resistor b${level}_${i}_${j}_y $node b${level}_${i}_[expr {$j+1}] [expr {$rho*$dy/($h*$thickness)}] $tau_bulk "dy [value $dy] h [value $h] t [value $thickness]"
            }
            set area [expr {[lindex $x_spans $i]*[lindex $y_spans $j]}]
            set upper [expr {$level == 1 ? "w_${i}_$j" : "b[expr {$level-1}]_${i}_$j"}]
            if {$level == 1 && !$well($i,$j)} continue
            set depth [expr {$above_half + $thickness/2.0}]
            bulk_resistor b${level}_${i}_${j}_z $upper $node [expr {$rho*$depth/$area}] $tau_bulk "[value $depth] deep, [value $area] um2"
        }
    }
    set above_half [expr {$thickness/2.0}]
}

# Contacts of a tap rectangle to the surface nodes it crosses
# R = Rsh (h/2) / L: from the tap's edge to the far side of the node's share,
# with L the tap's length inside the share and h the share across the tap.
# select: empty (always there), ring (with ring = 1), unguarded (with ring = 0),
# or {drawn near}, the two flags that give the contact with side = 0 and side = 1
proc contacts {name box net {select ""}} {
    global x_shares y_shares x_spans y_spans columns rows well sheet
    lassign $box x1 y1 x2 y2
    set long_x [expr {($x2-$x1) >= ($y2-$y1)}]
    for {set j 0} {$j < $rows} {incr j} {
        lassign [lindex $y_shares $j] ylow yhigh
        if {$y2 <= $ylow || $y1 >= $yhigh} continue
        for {set i 0} {$i < $columns} {incr i} {
            if {!$well($i,$j)} continue
            lassign [lindex $x_shares $i] xlow xhigh
            if {$x2 <= $xlow || $x1 >= $xhigh} continue
            if {$long_x} {
                set length [expr {min($x2,$xhigh) - max($x1,$xlow)}]
                set across [lindex $y_spans $j]
            } else {
                set length [expr {min($y2,$yhigh) - max($y1,$ylow)}]
                set across [lindex $x_spans $i]
            }
            if {$length <= 0} continue
            set ohms [expr {$sheet*$across/2.0/$length}]
            set note "L [value $length] h [value $across]"
            set ohms [value $ohms]
            if {$select eq "ring"} {
                set ohms "{ring ? $ohms : 1e12}"
            } elseif {$select eq "unguarded"} {
                set ohms "{ring ? 1e12 : $ohms}"
            } elseif {$select ne ""} {
                lassign $select drawn near
                set with_side [lindex [list 1e12 $ohms] $near]
                set drawn_only [lindex [list 1e12 $ohms] $drawn]
                set ohms "{side ? $with_side : $drawn_only}"
            }
            resistor ${name}_${i}_$j $net w_${i}_$j $ohms $note
        }
    }
}

# Guard ring
emit ""
emit "* Guard ring contacts to VSUB, present with ring = 1"
set k 0
foreach box $ring {
    contacts ring$k $box VSUB ring
    incr k
}

# Finger groups
emit ""
emit "* Finger group taps"
emit "* Drawn: each region's tap goes to its labelled net. side = 1: the two regions nearer"
emit "* the logic (east) go to SUBA and the two farther ones to SUBB."
set order [lsort -real -index 1 [lmap {region name} $regions {list $region [lindex [centre $region] 0] $name}]]
set near {}
foreach item [lrange $order 2 3] {lappend near [lindex $item 0]}
set k 0
foreach {box region} $group_taps {
    set name [dict get $regions $region]
    set is_near [expr {$region in $near}]
    set a_drawn [expr {$name eq "SUBA"}]
    contacts group${k}_a $box SUBA [list $a_drawn $is_near]
    contacts group${k}_b $box SUBB [list [expr {!$a_drawn}] [expr {!$is_near}]]
    incr k
}

# Other NMOS bodies
emit ""
emit "* Bodies of the NMOS outside the regions (tail, output inverters, dummies)"
emit "* The extraction puts them all on VSUB. With the ring, VSUB is the ring's metal"
emit "* and these bodies sit at its potential. Without it (ring = 0), VSUB is the"
emit "* substrate under them, met through their gate area as through a tap."
set k 0
foreach box $vsub_devices {
    contacts body$k $box VSUB unguarded
    incr k
}

# VSUB rail
emit ""
emit "* VSUB rail back to the bench ground, present with ring = 1"
emit "*   R: 200 um of 2 um m1 at 0.125 ohm/sq = [value $rail_r] ohm; L: 1 nH/mm x 0.2 mm"
emit "Rrail VSUB vsub_rail {ring ? [value $rail_r] : 1e12}"
emit "Lrail vsub_rail VSS [value $rail_l]"

# Logic block
emit ""
emit "* Accelerator logic"
set logic_area [expr {$logic_size*$logic_size}]
set switching [expr {$logic_gates/4}]
set c0_total [expr {$switching*$gate_c0}]
emit "*   [value $logic_gates] gates in [value $logic_area] um2, a quarter ([value $switching]) switching on one edge;"
emit "*   C0 = [value $switching] x [value [expr {$gate_c0*1e15}]] fF = [value [expr {$c0_total*1e15}]] fF from AGG, shared by area over the"
emit "*   surface nodes inside the block; PMOS drains couple into their n-wells, held by VDD."
emit "*   Taps: one tap cell every 14 um of each 2.72 um row, [value $logic_tap] ohm each"
emit "*   (Rsh ln(5/0.3) / 2 pi), to LOGIC_VSS, so a node holding n taps gets [value $logic_tap]/n."
for {set j 0} {$j < $rows} {incr j} {
    for {set i 0} {$i < $columns} {incr i} {
        lassign [lindex $x_shares $i] xlow xhigh
        lassign [lindex $y_shares $j] ylow yhigh
        set xlow [expr {max($xlow, $logic_x1)}]
        set xhigh [expr {min($xhigh, $logic_x2)}]
        set ylow [expr {max($ylow, $logic_y1)}]
        set yhigh [expr {min($yhigh, $logic_y2)}]
        if {$xhigh <= $xlow || $yhigh <= $ylow || !$well($i,$j)} continue
        set area [expr {($xhigh-$xlow)*($yhigh-$ylow)}]
        set taps [expr {$area/$tap_pitch}]
        incr count(capacitor)
        emit "C0_${i}_$j AGG w_${i}_$j [value [expr {$c0_total*$area/$logic_area}]] \$ [value $area] um2"
        resistor tap_${i}_$j LOGIC_VSS w_${i}_$j [expr {$logic_tap/$taps}] "[value $taps] taps"
    }
}
emit ".ends"

set handle [open $output w]
puts $handle [join $out \n]
close $handle
puts "substrate network: $columns x $rows grid, $sheet_nodes sheet nodes, [llength $layers] slabs,\
 $count(resistor) resistors, $count(capacitor) capacitors, ring contacts from [llength $ring] rectangles,\
 [expr {[llength $group_taps]/2}] group taps, [llength $vsub_devices] VSUB bodies"
