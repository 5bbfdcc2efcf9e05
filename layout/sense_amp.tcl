# Sense amplifier cell (sense_amp)

namespace eval sense_amp {
    variable axis 7.15
}

# Coordinates are u (from the mirror axis) and y, in microns
proc sense_amp::rect {layer u1 y1 u2 y2} {
    variable axis
    draw::rect $layer [expr {$axis+$u1}] $y1 [expr {$axis+$u2}] $y2
}

# rectangle and its mirror image
proc sense_amp::pair {layer u1 y1 u2 y2} {
    rect $layer $u1 $y1 $u2 $y2
    rect $layer [expr {-$u2}] $y1 [expr {-$u1}] $y2
}

proc sense_amp::via {kind u y} {
    variable axis
    draw::via $kind [expr {$axis+$u}] $y
}

proc sense_amp::via_pair {kind u y} {
    via $kind $u $y
    via $kind [expr {-$u}] $y
}

proc sense_amp::wire {layer width u1 y1 u2 y2} {
    variable axis
    draw::wire $layer $width [expr {$axis+$u1}] $y1 [expr {$axis+$u2}] $y2
}

proc sense_amp::wire_pair {layer width u1 y1 u2 y2} {
    wire $layer $width $u1 $y1 $u2 $y2
    wire $layer $width [expr {-$u1}] $y1 [expr {-$u2}] $y2
}

# Kit device with the centre of its gate at (u, y)
proc sense_amp::device {generator name u y parameters} {
    variable axis
    lassign [draw::device $generator $name -100 -100 $parameters] x1 y1 x2 y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    select area [expr {[string match *pfet* $generator] ? "pfet" : "nfet"}]
    set saved [units]
    units internal
    set gate [select bbox]
    units {*}$saved
    set scale [cif scale out]
    lassign [lmap value $gate {expr {$value*$scale}}] g1 h1 g2 h2
    select clear
    select cell $name
    set dx [format %.3f [expr {$axis+$u-($g1+$g2)/2.0}]]
    set dy [format %.3f [expr {$y-($h1+$h2)/2.0}]]
    move ${dx}um ${dy}um
    select clear
}

proc sense_amp::device_pair {generator name u y parameters} {
    device $generator ${name}_left [expr {-$u}] $y $parameters
    device $generator ${name}_right $u $y $parameters
}

# Horizontal tap strip: diffusion, a row of contacts, local interconnect
proc sense_amp::tap {diffusion contact u1 y1 u2 y2} {
    set middle [expr {($y1+$y2)/2.0}]
    rect $diffusion $u1 $y1 $u2 $y2
    rect $contact [expr {$u1+0.12}] [expr {$middle-0.085}] [expr {$u2-0.12}] [expr {$middle+0.085}]
    rect li [expr {$u1+0.04}] [expr {$middle-0.13}] [expr {$u2-0.04}] [expr {$middle+0.13}]
}

# Port pad on metal 2; returns its centre in cell coordinates
proc sense_amp::pin {name u y} {
    variable axis
    set half 0.3
    rect m2 [expr {$u-$half}] [expr {$y-$half}] [expr {$u+$half}] [expr {$y+$half}]
    set x [expr {$axis+$u}]
    draw::pin $name m2 [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    return [list [format %.3f $x] [format %.3f $y]]
}

# Latch NMOS pair, common centroid over two rows
# Row one holds A then B with gate contacts on top, row two B then A with
# gate contacts below. Drains face the axis, sources face the dummies.
proc sense_amp::latch_pair {} {
    set finger {w 1.5 l 0.5 nf 1 guard 0}
    device sky130_fd_pr__nfet_01v8 finger_a1 -1.54 17.54 [dict merge $finger {topc 1 botc 0}]
    device sky130_fd_pr__nfet_01v8 finger_b1 1.54 17.54 [dict merge $finger {topc 1 botc 0}]
    device sky130_fd_pr__nfet_01v8 finger_b2 -1.54 12.6 [dict merge $finger {topc 0 botc 1}]
    device sky130_fd_pr__nfet_01v8 finger_a2 1.54 12.6 [dict merge $finger {topc 0 botc 1}]

    # dummies on VSS
    device_pair sky130_fd_pr__nfet_01v8 dummy_row1 4.02 17.54 [dict merge $finger {topc 1 botc 0}]
    device_pair sky130_fd_pr__nfet_01v8 dummy_row2 4.02 12.6 [dict merge $finger {topc 0 botc 1}]
    pair m1 3.51 18.24 4.53 18.68
    pair m1 3.51 11.46 4.53 11.90
    pair m1 4.30 9.95 4.53 20.19

    # substrate taps, one per finger
    foreach y {16.27 13.87} {
        tap psubdiff psc -2.08 [expr {$y-0.25}] -0.80 [expr {$y+0.25}]
        tap psubdiff psc 0.80 [expr {$y-0.25}] 2.08 [expr {$y+0.25}]
    }

    # isolated substrate regions
    pair isosub 0.50 15.72 2.38 18.83
    pair isosub 0.50 11.31 2.38 14.42

    # tail from the sources
    pair m1 1.82 13.0 2.05 17.0
    pair m1 1.91 9.95 2.10 12.2
    pair m1 1.91 17.0 2.10 20.19
    via_pair m1-m2 1.935 15.07
    wire m2 0.3 -1.935 15.07 1.935 15.07

    # body taps to SUBA and SUBB
    # Every stub runs to the farther track whichever track it joins, so the
    # stubs beside the two spines are alike.
    foreach {u y track} {-1.45 16.27 15.67  1.45 16.27 14.47  -0.95 13.87 14.47  0.95 13.87 15.67} {
        set end [expr {$y > 15.07 ? 14.47 : 15.67}]
        via li-m1 $u $y
        wire m1 0.2 $u $y $u $end
        via m1-m2 $u $track
    }

    # Both tracks run the full width, so the spines see the same layers
    # above and below the tail track.
    wire m2 0.3 -6.85 15.67 6.85 15.67
    wire m2 0.3 -6.85 14.47 6.85 14.47

    # cross coupling above row one
    # The sn track lies above the snb track here and below it under row two,
    # so the stubs of both nets add up to the same length.
    rect m1 -1.17 18.2 -1.01 19.64
    rect m1 1.01 18.2 1.17 19.04
    wire m1 0.2 -1.54 18.6 -1.54 19.04
    wire m1 0.2 1.54 18.6 1.54 19.64
    foreach {u y} {-1.09 19.64  1.54 19.64  -1.54 19.04  1.09 19.04} {
        via m1-m2 $u $y
    }
    wire m2 0.3 -1.09 19.64 1.54 19.64
    wire m2 0.3 -1.54 19.04 1.09 19.04

    # cross coupling below row two
    rect m1 -1.17 10.5 -1.01 11.95
    rect m1 1.01 11.1 1.17 11.95
    wire m1 0.2 -1.54 11.6 -1.54 11.1
    wire m1 0.2 1.54 11.6 1.54 10.5
    foreach {u y} {-1.54 11.1  1.09 11.1  -1.09 10.5  1.54 10.5} {
        via m1-m2 $u $y
    }
    wire m2 0.3 -1.54 11.1 1.09 11.1
    wire m2 0.3 -1.09 10.5 1.54 10.5

    # spines down the axis
    wire_pair m1 0.2 0.45 9.95 0.45 20.19
    foreach {u y} {-0.45 19.64  -0.45 11.1  0.45 19.04  0.45 10.5} {
        via m1-m2 $u $y
    }

    # exits through the ring
    # Spines, tail bars and dummy bars leave below. Above they end in the same
    # via and stub, so the tracks over row one see what the tracks under row
    # two see.
    foreach u {0.45 2.005 4.415} {
        via_pair m1-m2 $u 9.95
        via_pair m1-m2 $u 20.19
        wire_pair m2 0.3 $u 20.19 $u 21.5
    }
}

# Substrate ring, the only tap of the global substrate
proc sense_amp::ring {inner bottom top width} {
    set outer [expr {$inner+$width}]
    set centre [expr {$inner+$width/2.0}]
    foreach layer {psubdiff li m1} {
        pair $layer $inner [expr {$bottom-$width}] $outer [expr {$top+$width}]
        rect $layer [expr {-$outer}] [expr {$bottom-$width}] $outer $bottom
        rect $layer [expr {-$outer}] $top $outer [expr {$top+$width}]
    }
    foreach contact {psc mcon} {
        pair $contact [expr {$centre-0.085}] $bottom [expr {$centre+0.085}] $top
        foreach y [list [expr {$bottom-$width/2.0}] [expr {$top+$width/2.0}]] {
            rect $contact [expr {-$inner}] [expr {$y-0.085}] $inner [expr {$y+0.085}]
        }
    }
}

# Tail, output inverters, isolation and load PMOS
proc sense_amp::lower {} {
    # VSS rail and the wires that hop over the ring
    rect m1 -5.8 8.3 5.8 8.8
    wire_pair m2 0.3 4.415 9.95 4.415 8.55
    via_pair m1-m2 4.415 8.55
    wire_pair m2 0.3 2.005 9.95 2.005 7.9
    wire_pair m2 0.3 2.005 7.9 5.18 7.9
    via_pair m1-m2 5.18 7.9
    wire_pair m2 0.3 0.45 9.95 0.45 7.4
    wire_pair m2 0.3 0.45 7.4 1.05 7.4
    wire_pair m2 0.3 1.05 7.4 1.05 6.5
    via_pair m1-m2 1.05 6.5

    # tail halves and inverter NMOS
    device_pair sky130_fd_pr__nfet_01v8 tail 5.4 7.6 {w 1.0 l 0.15 nf 1 guard 0 topc 0 botc 1}
    device_pair sky130_fd_pr__nfet_01v8 inverter_n 4.1 7.1 {w 2.0 l 0.15 nf 1 guard 0 topc 0 botc 1}
    pair m1 5.505 8.0 5.735 8.5
    pair m1 4.205 8.0 4.435 8.5

    # PMOS row
    device_pair sky130_fd_pr__pfet_01v8 isolation 5.4 2.8 {w 1.0 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device_pair sky130_fd_pr__pfet_01v8 inverter_p 4.1 2.88 {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device_pair sky130_fd_pr__pfet_01v8 load_dummy 2.9 2.55 {w 1.5 l 0.5 nf 1 guard 0 topc 1 botc 0}
    device_pair sky130_fd_pr__pfet_01v8 load 1.5 2.55 {w 1.5 l 0.5 nf 1 guard 0 topc 1 botc 0}
    pair m1 2.39 3.25 3.41 3.735
    pair m1 2.39 1.3 2.62 1.9
    pair m1 3.18 1.3 3.41 1.9
    pair m1 1.78 1.3 2.01 1.9
    pair m1 4.205 1.3 4.435 2.56

    # VDDP rail on the N-tap strip
    rect nwell -5.95 0.72 5.95 3.8
    tap nsubdiff nsc -5.5 0.9 5.5 1.4
    rect mcon -5.3 1.065 5.3 1.235
    rect m1 -5.6 0.85 5.6 1.45

    # inner node tracks, SAE in the middle
    # From the top: a mirrored pair (sn left, snb right), the snb crossing,
    # SAE, the sn crossing and a second mirrored pair. Each crossing has SAE
    # on one side and a mirrored pair on the other, so SAE couples equally
    # into sn and snb.
    wire_pair m2 0.3 0.3 6.5 1.85 6.5
    wire m2 0.3 -1.5 5.9 1.05 5.9
    wire m2 0.3 -5.4 5.3 5.4 5.3
    wire m2 0.3 -1.05 4.7 1.5 4.7
    wire_pair m2 0.3 0.3 4.1 4.95 4.1

    # gates of the tail and the isolation PMOS
    wire_pair m1 0.2 5.4 6.8 5.4 3.6
    via_pair m1-m2 5.4 5.3

    # inverters, isolation sources and spines on their own side
    pair m1 3.955 3.6 4.245 5.85
    pair m1 3.63 2.9 3.815 8.1
    pair m1 3.765 1.88 3.995 3.0
    via_pair m1-m2 3.88 2.05
    wire_pair m2 0.3 3.88 2.05 3.88 0.3
    pair m1 4.955 3.0 5.115 4.1
    pair m1 0.97 3.0 1.13 6.5
    foreach u {4.95 4.14 1.05} {
        via_pair m1-m2 $u 4.1
    }

    # load gates cross over
    # The sn stub runs on past its via to the height of the snb stub.
    wire_pair m1 0.2 1.5 3.6 1.5 5.9
    foreach {u y} {-1.05 4.7  1.5 4.7  1.05 5.9  -1.5 5.9} {
        via m1-m2 $u $y
    }

    # data lines to the isolation PMOS
    pair m1 5.505 2.6 6.35 2.9
    pair m1 6.05 2.6 6.35 21.77
    via_pair m1-m2 6.2 21.6
}

proc draw_sense_amp {} {
    cellname create sense_amp
    load sense_amp

    sense_amp::latch_pair
    sense_amp::ring 4.96 9.6 20.54 0.5
    sense_amp::lower

    # pins
    sense_amp::via m1-m2 -5.21 20.79
    sense_amp::via m1-m2 0 1.15
    sense_amp::via m1-m2 -5.5 8.55
    set pins {}
    foreach {name u y} {
        DL -6.2 21.6  DLB 6.2 21.6  VSUB -5.21 20.79
        SUBA -6.85 15.67  SUBB 6.85 14.47
        VSS -5.5 8.55  SAE 0 5.3  VDDP 0 1.15
        OUTB -3.88 0.3  OUT 3.88 0.3
    } {
        dict set pins $name [sense_amp::pin $name $u $y]
    }

    select top cell
    set bbox [draw::selected_box]
    select clear
    return [dict create bbox $bbox pins $pins]
}
