# Tap strings and injector switches (cell tap_injector)

namespace eval tap_injector {
    # segment size, as in circuits/tap_string.spice
    variable width 2.85
    variable length 2.95

    # generator's resistor array: pitch, and the body that Magic measures 0.16 short
    variable pitch [expr {$width + 0.48}]
    variable body_half [expr {($length - 0.16) / 2}]

    # switch strips and gate pad, from the gate centre
    variable strip_offset 0.22
    variable strip_end 2.18
    variable strip_via 1.5
    variable gate_pad_inner 2.025
    variable gate_pad_half 0.145
    variable gate_poly_end 2.305

    # BL stub length
    variable bitline_stub 2.85
}

# Centre of segment i, and tap k between segments k and k+1
proc tap_injector::segment_x {i} {
    variable width
    variable pitch
    expr {$width / 2 + $i * $pitch}
}

proc tap_injector::tap_x {k} {
    variable pitch
    expr {[segment_x $k] + $pitch / 2}
}

# met2 pad under a port label, returns its centre
proc tap_injector::pad {name x y} {
    draw::pad $name $x $y 0.5
}

# One string of 18 segments, dummies at both ends, bottom edge at y
# Returns the centre line of the row. Segments alternate in direction, so odd
# taps are joined at the bottom pads and even taps at the top pads.
proc tap_injector::resistor_row {name y} {
    variable width
    variable length
    variable body_half

    draw::device sky130_fd_pr__res_high_po_2p85 $name 0 $y \
        [list w $width l $length nx 18 guard 0]
    set centre [expr {$y + $body_half + 2.16}]
    set inner [expr {$body_half + 0.125}]
    set outer [expr {$body_half + 2.03}]

    # jumpers between neighbouring pads
    for {set k 0} {$k <= 16} {incr k} {
        set left [segment_x $k]
        set right [segment_x [expr {$k + 1}]]
        if {$k % 2} {
            draw::rect m1 $left [expr {$centre - $outer}] $right [expr {$centre - $inner}]
        } else {
            draw::rect m1 $left [expr {$centre + $inner}] $right [expr {$centre + $outer}]
        }
    }

    # dummies shorted end to end
    foreach i {0 17} {
        set x [segment_x $i]
        draw::rect m1 [expr {$x - 0.2}] [expr {$centre - $outer}] [expr {$x + 0.2}] [expr {$centre + $outer}]
    }
    return $centre
}

# y of the via on the jumper of tap k
proc tap_injector::tap_y {centre k} {
    variable body_half
    set offset [expr {$body_half + 1.08}]
    expr {$k % 2 ? $centre - $offset : $centre + $offset}
}

# PMOS switch, source strip on x; gate contact at top or bottom
# Returns the gate centre.
proc tap_injector::switch {name x centre gate} {
    variable strip_offset
    set parameters {w 4 l 0.15 nf 1 guard 0}

    # the generator's well margins round the gate centre
    if {$gate eq "top"} {
        lappend parameters topc 1 botc 0
        set bottom [expr {$centre - 2.49}]
    } else {
        lappend parameters topc 0 botc 1
        set bottom [expr {$centre - 2.32}]
    }
    set gate_x [expr {$x + $strip_offset}]
    draw::device sky130_fd_pr__pfet_01v8 $name [expr {$gate_x - 0.545}] $bottom $parameters
    return $gate_x
}

proc draw_tap_injector {} {
    set strip_offset $tap_injector::strip_offset
    set strip_via $tap_injector::strip_via
    set strip_end $tap_injector::strip_end

    cellname create tap_injector
    load tap_injector
    box values 0 0 0 0

    # rows, bottom to top
    # A new generator cell lands with its lower left corner on the origin, and
    # Magic will not place it on an identical copy there, so the string that
    # sits on the origin is drawn last.
    set tap_row [expr {2 * $tap_injector::body_half + 8.55}]
    set gap [expr {$tap_row + $tap_injector::gate_poly_end + 1.2}]
    set reference_row [expr {$tap_row + 2 * $tap_injector::gate_poly_end + 2.4}]
    set reference_string [tap_injector::resistor_row reference_string [expr {$reference_row + 4.3}]]
    set tap_string [tap_injector::resistor_row tap_string 0]

    set x16 [tap_injector::tap_x 16]
    set x17 [tap_injector::tap_x 17]
    set drain16 [expr {$x16 + 2 * $strip_offset}]
    set drain17 [expr {$x17 + 2 * $strip_offset}]
    set channel_bl [expr {$drain17 + 0.9}]
    set channel_blb [expr {$drain17 + 1.8}]
    set trunk 0.75
    set pins [dict create]

    # well and its tap
    draw::rect nwell [expr {[tap_injector::tap_x 0] - 0.85}] [expr {$tap_row - 2.49}] \
        [expr {$x17 + $strip_offset + 1.0}] [expr {$reference_row + 2.49}]
    draw::rect nsd [expr {[tap_injector::tap_x 0] - 0.45}] [expr {$gap - 0.25}] \
        [expr {$x17 + $strip_offset + 0.55}] [expr {$gap + 0.25}]
    draw::rect nsc [expr {[tap_injector::tap_x 0] - 0.3}] [expr {$gap - 0.085}] \
        [expr {$x17 + $strip_offset + 0.4}] [expr {$gap + 0.085}]
    draw::rect li [expr {$trunk - 0.17}] [expr {$gap - 0.17}] \
        [expr {$x17 + $strip_offset + 0.5}] [expr {$gap + 0.17}]

    # switch columns
    # Tap switch k and reference switch k face each other across the gap, so
    # one short gate line serves both and carries the pin.
    for {set k 0} {$k <= 17} {incr k} {
        set x [tap_injector::tap_x $k]
        if {$k < 16} {
            set upper tap_switch$k
            set lower reference_switch$k
            set gate_name SELECT${k}_B
        } elseif {$k == 16} {
            set upper pull_bl
            set lower reference_blb
            set gate_name PULL_BL_B
        } else {
            set upper pull_blb
            set lower reference_bl
            set gate_name PULL_BLB_B
        }
        set gate_x [tap_injector::switch $upper $x $tap_row top]
        tap_injector::switch $lower $x $reference_row bottom

        set half $tap_injector::gate_pad_half
        draw::rect m1 [expr {$gate_x-$half}] [expr {$tap_row + $tap_injector::gate_pad_inner}] \
            [expr {$gate_x+$half}] [expr {$reference_row - $tap_injector::gate_pad_inner}]
        draw::via m1-m2 $gate_x $gap
        dict set pins $gate_name [tap_injector::pad $gate_name $gate_x $gap]

        # taps onto the source strips
        if {$k < 16} {
            set y [tap_injector::tap_y $tap_string $k]
            draw::via m1-m2 $x $y
            draw::wire m2 0.26 $x $y $x [expr {$tap_row - $strip_via}]
            draw::via m1-m2 $x [expr {$tap_row - $strip_via}]

            set y [tap_injector::tap_y $reference_string $k]
            draw::via m1-m2 $x $y
            draw::wire m2 0.26 $x $y $x [expr {$reference_row + $strip_via}]
            draw::via m1-m2 $x [expr {$reference_row + $strip_via}]

            draw::via m1-m2 [expr {$x + 2*$strip_offset}] [expr {$tap_row + $strip_via}]
            draw::via m1-m2 [expr {$x + 2*$strip_offset}] [expr {$reference_row - $strip_via}]
        } else {
            draw::via m1-m2 $x [expr {$tap_row + $strip_via}]
            draw::via m1-m2 $x [expr {$reference_row - $strip_via}]
        }
    }

    # PULL and REF buses
    set first [expr {[tap_injector::tap_x 0] + 2*$strip_offset}]
    draw::wire m2 0.3 $first [expr {$tap_row + $strip_via}] $x17 [expr {$tap_row + $strip_via}]
    draw::wire m2 0.3 $first [expr {$reference_row - $strip_via}] $x17 [expr {$reference_row - $strip_via}]

    # crossbar outputs
    # BL and BLB loop round the right side, BL inside BLB. They cross once,
    # below the pull switches, where BLB drops on the drain strip in met1.
    # BL's two tracks run on past its drains as dead ends, which brings its
    # wiring capacitance up to that of the longer BLB loop.
    set bottom_bl [expr {$tap_row - 2.83}]
    set bottom_blb [expr {$tap_row - 3.53}]
    set top_bl [expr {$reference_row + 2.85}]
    set top_blb [expr {$reference_row + 3.55}]

    draw::via m1-m2 $drain16 [expr {$tap_row - $strip_via}]
    draw::wire m2 0.3 $drain16 [expr {$tap_row - $strip_via}] $drain16 $bottom_bl
    draw::wire m2 0.3 [expr {$drain16 - $tap_injector::bitline_stub}] $bottom_bl $channel_bl $bottom_bl
    draw::wire m2 0.3 $channel_bl $bottom_bl $channel_bl $top_bl
    draw::wire m2 0.3 [expr {$drain17 - $tap_injector::bitline_stub}] $top_bl $channel_bl $top_bl
    draw::wire m2 0.3 $drain17 $top_bl $drain17 [expr {$reference_row + $strip_via}]
    draw::via m1-m2 $drain17 [expr {$reference_row + $strip_via}]

    draw::rect m1 [expr {$drain17-0.115}] [expr {$bottom_blb-0.17}] [expr {$drain17+0.115}] [expr {$tap_row - $strip_end}]
    draw::via m1-m2 $drain17 $bottom_blb
    draw::wire m2 0.3 $drain17 $bottom_blb $channel_blb $bottom_blb
    draw::wire m2 0.3 $channel_blb $bottom_blb $channel_blb $top_blb
    draw::wire m2 0.3 $drain16 $top_blb $channel_blb $top_blb
    draw::wire m2 0.3 $drain16 $top_blb $drain16 [expr {$reference_row + $strip_via}]
    draw::via m1-m2 $drain16 [expr {$reference_row + $strip_via}]

    dict set pins BL [tap_injector::pad BL $channel_bl $gap]
    dict set pins BLB [tap_injector::pad BLB $channel_blb $gap]

    # ITEST at the far end of the current string
    set y [tap_injector::tap_y $tap_string 16]
    draw::via m1-m2 $x16 $y
    dict set pins ITEST [tap_injector::pad ITEST $x16 $y]

    # VDDP trunk: string heads, well tap and pin
    set head [tap_injector::tap_y $tap_string 0]
    set reference_head [tap_injector::tap_y $reference_string 0]
    draw::via m1-m2 $trunk $head
    draw::via m1-m2 $trunk $reference_head
    draw::wire m2 0.3 $trunk $head $trunk $reference_head
    draw::stack $trunk $gap li m2
    dict set pins VDDP [tap_injector::pad VDDP $trunk $gap]

    select top cell
    set bbox [draw::selected_box]
    return [dict create bbox $bbox pins $pins]
}
