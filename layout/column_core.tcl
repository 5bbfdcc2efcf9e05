# Column core top level: places the three block cells and wires them on met3 and met4
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/column_core.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {common sense_amp bitline_columns tap_injector} {
    source [file join $root layout $part.tcl]
}
if {![info exists output]} {
    set output [file join $root build layout column_core.gds]
}

namespace eval core {
    variable segments {}
}

# Route bookkeeping
# Every met3 and met4 segment is kept with its net, and a new one that comes
# within spacing of another net's segment on its layer stops the script, so a
# placement change can never short two routes silently.
proc core::segment {net layer width x1 y1 x2 y2} {
    variable segments
    set half [expr {$width/2.0}]
    set box [list [expr {min($x1,$x2)-$half}] [expr {min($y1,$y2)-$half}] \
                  [expr {max($x1,$x2)+$half}] [expr {max($y1,$y2)+$half}]]
    set spacing 0.3
    foreach {other_net other_layer other_box} $segments {
        if {$other_net eq $net || $other_layer ne $layer} continue
        lassign $box ax1 ay1 ax2 ay2
        lassign $other_box bx1 by1 bx2 by2
        if {$ax1 < $bx2+$spacing && $bx1 < $ax2+$spacing && $ay1 < $by2+$spacing && $by1 < $ay2+$spacing} {
            error "route of $net on $layer at $x1 $y1 $x2 $y2 meets $other_net"
        }
    }
    lappend segments $net $layer $box
    draw::wire $layer $width $x1 $y1 $x2 $y2
}

# pin centre in the top cell
proc core::pin {block name} {
    variable placed
    lassign [dict get $placed($block) pins $name] x y
    lassign [dict get $placed($block) offset] dx dy
    list [expr {$x+$dx}] [expr {$y+$dy}]
}

# Draw a block, put it at the origin, then shift it into place
proc core::place {block cell} {
    variable placed
    variable instance
    set result [draw_$cell]
    load column_core
    box 0 0 0 0
    set instance($block) [getcell $cell]
    dict set result offset {0 0}
    set placed($block) $result
    core::shift $block 0 0
}

# move a block so its drawn box starts at (x, y)
proc core::shift {block x y} {
    variable placed
    variable instance
    select cell $instance($block)
    lassign [dict get $placed($block) bbox] x1 y1
    lassign [dict get $placed($block) offset] dx dy
    set shift_x [expr {$x - ($x1+$dx)}]
    set shift_y [expr {$y - ($y1+$dy)}]
    move ${shift_x}um ${shift_y}um
    dict set placed($block) offset [list [expr {$dx+$shift_x}] [expr {$dy+$shift_y}]]
    return [draw::selected_box]
}

# Z route: met4 down from the first pin to a jog row, met3 across, met4 to the second pin
proc core::route {net width from to jog} {
    lassign $from x1 y1
    lassign $to x2 y2
    draw::stack $x1 $y1 m2 m4
    draw::stack $x2 $y2 m2 m4
    if {$x1 == $x2} {
        core::segment $net m4 $width $x1 $y1 $x2 $y2
        return
    }
    draw::via m3-m4 $x1 $jog
    draw::via m3-m4 $x2 $jog
    core::segment $net m4 $width $x1 $y1 $x1 $jog
    core::segment $net m3 $width $x1 $jog $x2 $jog
    core::segment $net m4 $width $x2 $jog $x2 $y2
}

# top-level port on the block's own pin pad
proc core::port {name block {pin ""}} {
    if {$pin eq ""} {set pin $name}
    draw::pad $name {*}[core::pin $block $pin] 0.5
}

snap internal
units microns
cellname create column_core
load column_core

# Placement
# The bitline columns sit under the array, the sense amplifier under their
# data lines and the tap strings with their switches left of column 0, with
# their bitline pins level with column 0's to keep those routes short.
set gap 6.0
set columns [core::place columns bitline_columns]
lassign $columns columns_x1 columns_y1 columns_x2 columns_y2

lassign [core::place sense sense_amp] sx1 sy1 sx2 sy2
set centre [expr {([lindex [core::pin columns DL] 0] + [lindex [core::pin columns DLB] 0]
                 - [lindex [core::pin sense DL] 0] - [lindex [core::pin sense DLB] 0])/2.0}]
set sense [core::shift sense [expr {$sx1 + $centre}] [expr {$columns_y1 - $gap - ($sy2-$sy1)}]]
lassign $sense sense_x1 sense_y1 sense_x2 sense_y2

lassign [core::place taps tap_injector] tx1 ty1 tx2 ty2
set level [expr {[lindex [core::pin columns BL0] 1] - [lindex [core::pin taps BL] 1]}]
set taps [core::shift taps [expr {$columns_x1 - 3.0 - ($tx2-$tx1)}] [expr {$ty1 + $level}]]
lassign $taps taps_x1 taps_y1 taps_x2 taps_y2

# Data lines
# DL and DLB jog on rows one pitch apart in the gap, mirror images of each
# other, so both carry the same length of met3 and met4.
set jog [expr {$columns_y1 - $gap/2.0}]
core::route DL 0.4 [core::pin columns DL] [core::pin sense DL] [expr {$jog + 0.6}]
core::route DLB 0.4 [core::pin columns DLB] [core::pin sense DLB] [expr {$jog - 0.6}]

# Column 0 bitlines to the injector
set above [expr {[lindex [core::pin columns BL0] 1] + 1.0}]
core::route BL0 0.4 [core::pin taps BL] [core::pin columns BL0] [expr {$above + 1.2}]
core::route BLB0 0.4 [core::pin taps BLB] [core::pin columns BLB0] $above

# VDDP trunk
# It runs in the gap above the sense amplifier, below the data-line jogs, and
# drops onto the amplifier's VDDP pin along its mirror axis.
set trunk [expr {$columns_y1 - $gap + 1.0}]
set trunk_ends {}
foreach block {columns sense taps} {
    lassign [core::pin $block VDDP] x y
    lappend trunk_ends $x
    draw::stack $x $y m2 m4
    draw::via m3-m4 $x $trunk
    core::segment VDDP m4 1.0 $x $y $x $trunk
}
core::segment VDDP m3 1.0 [tcl::mathfunc::min {*}$trunk_ends] $trunk [tcl::mathfunc::max {*}$trunk_ends] $trunk

# Ports
foreach column {0 1 2 3} {
    core::port BL$column columns
    core::port BLB$column columns
    core::port PRE_B$column columns
    core::port SEL_B$column columns
}
foreach name {SAE OUT OUTB VSS SUBA SUBB VSUB} {
    core::port $name sense
}
for {set k 0} {$k < 16} {incr k} {
    core::port SELECT${k}_B taps
}
foreach name {PULL_BL_B PULL_BLB_B ITEST} {
    core::port $name taps
}
core::port VDDP sense

# Output
# The flattened copy feeds the substrate network script.
file mkdir [file dirname $output]
select top cell
puts "column_core: [draw::selected_box]"
gds write $output
flatten column_core_flat
load column_core_flat
save [file rootname $output]_flat
quit -noprompt
