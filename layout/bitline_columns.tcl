# Precharge, equalizer and column mux of the four bitline columns

namespace eval bitline_columns {
    variable columns 4
    variable pitch 6.0
    variable first_centre 6.6
    variable bitline_offset 0.8
    variable device_offset 1.6
    variable contact_offset 0.22
    variable wire_width 0.3
    variable pad_size 0.6
    variable pad_x 0.3

    # rows, bottom to top
    variable bottom_pad_y 0.3
    variable shield_low_y 1.4
    variable dlb_y 2.1
    variable dl_y 2.8
    variable shield_high_y 3.5
    variable select_y 7.5
    variable mux_y 9.6
    variable rail_y 11.1
    variable precharge_y 12.3
    variable precharge_line_y 14.2
    variable top_pad_y 18.5
}

proc bitline_columns::centre {k} {
    variable first_centre
    variable pitch
    expr {$first_centre + $k*$pitch}
}

# Device with its gate centred on (x, y)
# The generator's box reaches 0.5 um past the diffusion on the side with the
# gate contact and 0.31 um on the other, and the box corner is set from those.
proc bitline_columns::pfet {name x y width gate_contact} {
    if {$gate_contact eq "top"} {
        set below 0.31
        set contacts {topc 1 botc 0}
    } else {
        set below 0.5
        set contacts {topc 0 botc 1}
    }
    set x1 [expr {$x - 0.545}]
    set y1 [expr {$y - $width/2.0 - $below}]
    draw::device sky130_fd_pr__pfet_01v8 $name $x1 $y1 \
        [dict merge [list w $width l 0.15 guard 0] $contacts]
}

# met2 pad with its port label
proc bitline_columns::pad {name x y} {
    variable pad_size
    set half [expr {$pad_size/2.0}]
    draw::rect m2 [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    draw::pin $name m2 [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    lmap value [list $x $y] {expr {round($value*200.0)/200.0}}
}

# N-tap strip under a met1 rail
proc bitline_columns::tap {x1 x2 y} {
    draw::rect nsubdiff $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    draw::rect nsubdiffcont [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    draw::rect li [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
    draw::rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
}

proc bitline_columns::build {} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }

    cellname create bitline_columns
    load bitline_columns
    set pins {}

    set left_centre [centre 0]
    set right_centre [centre [expr {$columns-1}]]
    set middle [expr {($left_centre + $right_centre)/2.0}]
    set half_wire [expr {$wire_width/2.0}]

    # VDDP tracks at both edges
    # They sit as far from BL0 and BLB3 as the bitlines of neighbouring
    # columns sit from each other, to give the outer columns the same coupling.
    set gap [expr {$pitch - 2*$bitline_offset}]
    set edge_left [expr {$left_centre - $bitline_offset - $gap}]
    set edge_right [expr {$right_centre + $bitline_offset + $gap}]
    foreach x [list $edge_left $edge_right] {
        draw::wire m2 $wire_width $x $shield_low_y $x [expr {$top_pad_y + 0.3}]
        foreach y [list $shield_low_y $shield_high_y $rail_y] {
            draw::via m1-m2 $x $y
        }
    }

    # N-well, tap and VDDP rail
    draw::rect nwell [expr {$left_centre-3.0}] [expr {$mux_y-1.4}] \
        [expr {$right_centre+3.0}] [expr {$precharge_y+1.2}]
    tap [expr {$left_centre-2.6}] [expr {$right_centre+2.6}] $rail_y
    draw::wire m1 0.4 $pad_x $rail_y $edge_right $rail_y
    draw::via m1-m2 $pad_x $rail_y
    dict set pins VDDP [pad VDDP $pad_x $rail_y]

    for {set k 0} {$k < $columns} {incr k} {
        set c [centre $k]
        set bl_x [expr {$c - $bitline_offset}]
        set blb_x [expr {$c + $bitline_offset}]
        set left_x [expr {$c - $device_offset}]
        set right_x [expr {$c + $device_offset}]

        # Precharge and equalizer
        pfet pull_bl_$k $left_x $precharge_y 1.0 top
        pfet equalizer_$k $c $precharge_y 0.5 top
        pfet pull_blb_$k $right_x $precharge_y 1.0 top

        foreach x [list [expr {$left_x-$contact_offset}] [expr {$right_x+$contact_offset}]] {
            draw::rect m1 [expr {$x-0.115}] $rail_y [expr {$x+0.115}] $precharge_y
        }
        draw::rect m1 [expr {$left_x+$contact_offset-0.115}] [expr {$precharge_y-0.15}] \
            [expr {$c-$contact_offset+0.115}] [expr {$precharge_y+0.15}]
        draw::rect m1 [expr {$c+$contact_offset-0.115}] [expr {$precharge_y-0.15}] \
            [expr {$right_x-$contact_offset+0.115}] [expr {$precharge_y+0.15}]
        draw::via m1-m2 $bl_x $precharge_y
        draw::via m1-m2 $blb_x $precharge_y

        # PRE_B gates
        # Line k lies k pitches above line 0 and ends just past column k.
        # The riser of each column therefore crosses no other line.
        set gate_y [expr {$precharge_y + 0.5 + 0.32}]
        set line_y [expr {$precharge_line_y + $k}]
        draw::rect m1 [expr {$left_x-0.145}] [expr {$gate_y-0.115}] \
            [expr {$right_x+0.145}] [expr {$gate_y+0.115}]
        draw::rect m1 [expr {$c-0.145}] [expr {$precharge_y+0.25+0.205}] \
            [expr {$c+0.145}] $line_y
        draw::wire m1 $wire_width $pad_x $line_y [expr {$c+2.3}] $line_y
        draw::via m1-m2 $pad_x $line_y
        dict set pins PRE_B$k [pad PRE_B$k $pad_x $line_y]

        # Column mux
        pfet pass_bl_$k $left_x $mux_y 1.5 bottom
        pfet pass_blb_$k $right_x $mux_y 1.5 bottom
        draw::rect m1 [expr {$left_x+$contact_offset-0.115}] [expr {$mux_y-0.15}] \
            [expr {$bl_x+0.17}] [expr {$mux_y+0.15}]
        draw::rect m1 [expr {$blb_x-0.17}] [expr {$mux_y-0.15}] \
            [expr {$right_x-$contact_offset+0.115}] [expr {$mux_y+0.15}]
        draw::via m1-m2 $bl_x $mux_y
        draw::via m1-m2 $blb_x $mux_y

        # SEL_B gates, mirror of PRE_B
        set gate_y [expr {$mux_y - 0.75 - 0.32}]
        set line_y [expr {$select_y - $k}]
        draw::rect m1 [expr {$left_x-0.145}] [expr {$gate_y-0.115}] \
            [expr {$right_x+0.145}] [expr {$gate_y+0.115}]
        draw::rect m1 [expr {$c-0.145}] $line_y [expr {$c+0.145}] $gate_y
        draw::wire m1 $wire_width $pad_x $line_y [expr {$c+2.3}] $line_y
        draw::via m1-m2 $pad_x $line_y
        dict set pins SEL_B$k [pad SEL_B$k $pad_x $line_y]

        # Bitlines
        draw::wire m2 $wire_width $bl_x $mux_y $bl_x $top_pad_y
        draw::wire m2 $wire_width $blb_x $mux_y $blb_x $top_pad_y
        dict set pins BL$k [pad BL$k $bl_x $top_pad_y]
        dict set pins BLB$k [pad BLB$k $blb_x $top_pad_y]

        # Data line drops
        # Both drops run down to the lower data line. Each then crosses the
        # other line once, and DL and DLB carry equal metal.
        set dl_x [expr {$left_x - $contact_offset}]
        set dlb_x [expr {$right_x + $contact_offset}]
        foreach x [list $dl_x $dlb_x] {
            draw::via m1-m2 $x $mux_y
            draw::rect m2 [expr {$x-$half_wire}] [expr {$dlb_y-0.17}] \
                [expr {$x+$half_wire}] [expr {$mux_y+0.17}]
        }
        draw::via m1-m2 $dl_x $dl_y
        draw::via m1-m2 $dlb_x $dlb_y
    }

    # Data lines between VDDP shields
    set start [expr {$left_centre - $device_offset - $contact_offset - 0.6}]
    set end [expr {$right_centre + $device_offset + $contact_offset + 0.6}]
    draw::wire m1 $wire_width $start $dl_y $end $dl_y
    draw::wire m1 $wire_width $start $dlb_y $end $dlb_y
    foreach y [list $shield_low_y $shield_high_y] {
        draw::wire m1 $wire_width $edge_left $y $edge_right $y
    }

    # Data line pins, drops of equal length
    set dl_pad_x [expr {$middle - 0.6}]
    set dlb_pad_x [expr {$middle + 0.6}]
    foreach x [list $dl_pad_x $dlb_pad_x] {
        draw::rect m2 [expr {$x-$half_wire}] $bottom_pad_y [expr {$x+$half_wire}] [expr {$dl_y+0.17}]
    }
    draw::via m1-m2 $dl_pad_x $dl_y
    draw::via m1-m2 $dlb_pad_x $dlb_y
    dict set pins DL [pad DL $dl_pad_x $bottom_pad_y]
    dict set pins DLB [pad DLB $dlb_pad_x $bottom_pad_y]

    select top cell
    list bbox [draw::selected_box] pins $pins
}

proc draw_bitline_columns {} {
    bitline_columns::build
}
