# Precharge, equalizer and column mux of the four bitline columns

namespace eval bitline_columns {
    variable columns 4
    variable pitch 6.0
    variable first_centre 6.6
    variable bitline_offset 0.8
    variable precharge_offset 1.6
    variable mux_offset 1.02
    variable contact_offset 0.22
    variable wire_width 0.14
    variable data_width 0.14
    variable pad_size 0.6
    variable pad_x 0.3
    variable line_pitch 0.8
    variable line_overhang 0.5

    # data lines
    variable bottom_pad_y 0.3
    variable lower_track_y 1.0
    variable track_gap 2.2
    variable drop_length 0.3
    variable twist_offset 1.0
    variable twist_drop 0.55
    variable balance_stub 0.55
}

proc bitline_columns::centre {k} {
    variable first_centre
    variable pitch
    expr {$first_centre + $k*$pitch}
}

# Device with its gate centred on (x, y) and its gate contact on top
# The generator's box starts 0.31 um below the diffusion.
proc bitline_columns::pfet {name x y width {options {}}} {
    set x1 [expr {$x - 0.545}]
    set y1 [expr {$y - $width/2.0 - 0.31}]
    draw::device sky130_fd_pr__pfet_01v8 $name $x1 $y1 \
        [dict merge [list w $width l 0.15 guard 0 topc 1 botc 0] $options]
}

# met2 pad with its port label
proc bitline_columns::pad {name x y} {
    variable pad_size
    draw::pad $name $x $y $pad_size
}

# N-tap strip under a met1 rail
proc bitline_columns::tap {x1 x2 y} {
    draw::rect nsubdiff $x1 [expr {$y-0.205}] $x2 [expr {$y+0.205}]
    draw::rect nsubdiffcont [expr {$x1+0.12}] [expr {$y-0.085}] [expr {$x2-0.12}] [expr {$y+0.085}]
    draw::rect li [expr {$x1+0.04}] [expr {$y-0.085}] [expr {$x2-0.04}] [expr {$y+0.085}]
    draw::rect mcon [expr {$x1+0.3}] [expr {$y-0.085}] [expr {$x2-0.3}] [expr {$y+0.085}]
}

# Gate strap across a device pair, riser and control line to its pin
# Line k lies k pitches from line 0 and ends just past the bitlines of
# column k, so the riser of each column crosses no other line and BL and
# BLB of a column cross the same lines.
proc bitline_columns::gate_line {name k offset gate_y line_y riser_from} {
    foreach var {pad_x wire_width line_overhang bitline_offset} {
        variable $var
    }
    set c [centre $k]
    draw::rect m1 [expr {$c-$offset-0.145}] [expr {$gate_y-0.115}] \
        [expr {$c+$offset+0.145}] [expr {$gate_y+0.115}]
    draw::rect m1 [expr {$c-0.145}] [expr {min($riser_from,$line_y)}] \
        [expr {$c+0.145}] [expr {max($riser_from,$line_y)}]
    draw::wire m1 $wire_width $pad_x $line_y [expr {$c+$bitline_offset+$line_overhang}] $line_y
    draw::via m1-m2 $pad_x $line_y
    pad $name $pad_x $line_y
}

# Data-line drop from the foot of a mux contact down to a track or pad
proc bitline_columns::drop {x bottom mux_y} {
    variable data_width
    set half [expr {$data_width/2.0}]
    draw::rect m1 [expr {$x-$half}] [expr {$bottom-0.17}] [expr {$x+$half}] [expr {$mux_y-0.5}]
}

proc bitline_columns::build {} {
    foreach name [info vars [namespace current]::*] {
        variable [namespace tail $name]
    }

    cellname create bitline_columns
    load bitline_columns
    set pins {}

    # Rows
    set upper_track_y [expr {$lower_track_y + $track_gap}]
    set mux_y [expr {$upper_track_y + $drop_length + 0.75}]
    set mux_gate_y [expr {$mux_y + 1.07}]
    set bitline_via_y [expr {$mux_y + 0.4}]
    set select_y [expr {$mux_gate_y + 0.7}]
    set rail_y [expr {$select_y + 3*$line_pitch + 0.8}]
    set precharge_y [expr {$rail_y + 1.2}]
    set precharge_gate_y [expr {$precharge_y + 0.82}]
    set precharge_line_y [expr {$precharge_y + 1.52}]
    set top_pad_y [expr {$precharge_line_y + 3*$line_pitch + 0.5}]

    set left_centre [centre 0]
    set right_centre [centre [expr {$columns-1}]]

    # VDDP tracks at both edges
    # They sit as far from BL0 and BLB3 as the bitlines of neighbouring
    # columns sit from each other, to give the outer columns the same coupling.
    set gap [expr {$pitch - 2*$bitline_offset}]
    set edge_left [expr {$left_centre - $bitline_offset - $gap}]
    set edge_right [expr {$right_centre + $bitline_offset + $gap}]
    foreach x [list $edge_left $edge_right] {
        draw::wire m2 $wire_width $x $bitline_via_y $x $top_pad_y
        draw::via m1-m2 $x $rail_y
    }

    # N-well, tap and VDDP rail
    draw::rect nwell [expr {$left_centre-3.0}] [expr {$mux_y-1.15}] \
        [expr {$right_centre+3.0}] [expr {$precharge_y+1.2}]
    tap [expr {$left_centre-2.6}] [expr {$right_centre+2.6}] $rail_y
    draw::wire m1 0.4 $pad_x $rail_y $edge_right $rail_y
    draw::via m1-m2 $pad_x $rail_y
    dict set pins VDDP [pad VDDP $pad_x $rail_y]

    for {set k 0} {$k < $columns} {incr k} {
        set c [centre $k]
        set bl_x [expr {$c - $bitline_offset}]
        set blb_x [expr {$c + $bitline_offset}]
        set left_x [expr {$c - $precharge_offset}]
        set right_x [expr {$c + $precharge_offset}]

        # Precharge and equalizer
        # Metal covers the VDDP contacts only at their foot, next to the rail,
        # and the bitline contacts only at their middle, under the strap.
        pfet pull_bl_$k $left_x $precharge_y 1.0 {viasrc -30 viadrn 30}
        pfet equalizer_$k $c $precharge_y 0.5
        pfet pull_blb_$k $right_x $precharge_y 1.0 {viasrc 30 viadrn -30}

        foreach x [list [expr {$left_x-$contact_offset}] [expr {$right_x+$contact_offset}]] {
            draw::rect m1 [expr {$x-0.115}] $rail_y [expr {$x+0.115}] [expr {$precharge_y-0.1}]
        }
        draw::rect m1 [expr {$left_x+$contact_offset-0.115}] [expr {$precharge_y-0.15}] \
            [expr {$c-$contact_offset+0.115}] [expr {$precharge_y+0.15}]
        draw::rect m1 [expr {$c+$contact_offset-0.115}] [expr {$precharge_y-0.15}] \
            [expr {$right_x-$contact_offset+0.115}] [expr {$precharge_y+0.15}]
        draw::via m1-m2 $bl_x $precharge_y
        draw::via m1-m2 $blb_x $precharge_y

        # PRE_B gates
        set line_y [expr {$precharge_line_y + $k*$line_pitch}]
        dict set pins PRE_B$k [gate_line PRE_B$k $k $precharge_offset $precharge_gate_y $line_y \
            [expr {$precharge_y+0.455}]]

        # Column mux
        # The inner contact of each pass device lies under its bitline. Metal
        # covers only the top of the bitline contact and the foot of the
        # data-line contact, which keeps them from facing across the gate.
        pfet pass_bl_$k [expr {$c - $mux_offset}] $mux_y 1.5 {viasrc -30 viadrn +30}
        pfet pass_blb_$k [expr {$c + $mux_offset}] $mux_y 1.5 {viasrc +30 viadrn -30}
        draw::via m1-m2 $bl_x $bitline_via_y
        draw::via m1-m2 $blb_x $bitline_via_y

        # SEL_B gates, between the mux and the rail
        set line_y [expr {$select_y + $k*$line_pitch}]
        dict set pins SEL_B$k [gate_line SEL_B$k $k $mux_offset $mux_gate_y $line_y $mux_gate_y]

        # Bitlines
        draw::wire m2 $wire_width $bl_x $bitline_via_y $bl_x $top_pad_y
        draw::wire m2 $wire_width $blb_x $bitline_via_y $blb_x $top_pad_y
        dict set pins BL$k [pad BL$k $bl_x $top_pad_y]
        dict set pins BLB$k [pad BLB$k $blb_x $top_pad_y]
    }

    # Data lines
    # DL and DLB swap tracks at the middle of the block, which gives both nets
    # the same drops and only three crossings in all. The upper track is met2
    # and the lower one met1, because facing wires on one layer couple several
    # times more than wires on neighbouring layers.
    set middle [expr {($left_centre + $right_centre)/2.0}]
    set dl_first [expr {$left_centre - $mux_offset - $contact_offset}]
    set dlb_first [expr {$left_centre + $mux_offset + $contact_offset}]
    set dl_last [expr {$dl_first + ($columns-1)*$pitch}]
    set dlb_last [expr {$dlb_first + ($columns-1)*$pitch}]
    set twist_left [expr {$middle - $twist_offset}]
    set twist_right [expr {$middle + $twist_offset}]
    set twist_y [expr {$upper_track_y - $twist_drop}]

    # DLB high on the left, low on the right
    draw::wire m2 $data_width $dlb_first $upper_track_y $middle $upper_track_y
    draw::wire m2 $data_width $middle $upper_track_y $middle $lower_track_y
    draw::via m1-m2 $middle $lower_track_y
    draw::wire m1 $data_width $middle $lower_track_y $dlb_last $lower_track_y

    # DL low on the left, high on the right
    # Its lower track runs on past the first drop to match DLB. At the twist
    # DL's own wire screens its short drop from the substrate, which would
    # leave DL about 0.05 fF lighter.
    draw::wire m1 $data_width [expr {$dl_first - $balance_stub}] $lower_track_y \
        $twist_left $lower_track_y
    draw::wire m1 $data_width $twist_left $lower_track_y $twist_left $twist_y
    draw::wire m1 $data_width $twist_left $twist_y $twist_right $twist_y
    draw::wire m1 $data_width $twist_right $twist_y $twist_right $upper_track_y
    draw::via m1-m2 $twist_right $upper_track_y
    draw::wire m2 $data_width $twist_right $upper_track_y $dl_last $upper_track_y

    # Drops, with the pins under the long drops of the middle columns
    set half [expr {$columns/2}]
    for {set k 0} {$k < $columns} {incr k} {
        set dl_x [expr {$dl_first + $k*$pitch}]
        set dlb_x [expr {$dlb_first + $k*$pitch}]
        if {$k < $half} {
            set short_x $dlb_x
            set long_x $dl_x
            set net DL
        } else {
            set short_x $dl_x
            set long_x $dlb_x
            set net DLB
        }
        drop $short_x $upper_track_y $mux_y
        draw::via m1-m2 $short_x $upper_track_y
        if {$k == $half-1 || $k == $half} {
            drop $long_x $bottom_pad_y $mux_y
            draw::via m1-m2 $long_x $bottom_pad_y
            dict set pins $net [pad $net $long_x $bottom_pad_y]
        } else {
            drop $long_x $lower_track_y $mux_y
        }
    }

    select top cell
    list bbox [draw::selected_box] pins $pins
}

proc draw_bitline_columns {} {
    bitline_columns::build
}
