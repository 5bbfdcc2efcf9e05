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

proc sense_amp::region {name u1 y1 u2 y2} {
    variable axis
    rect isosub $u1 $y1 $u2 $y2
    box [expr {$axis+$u1}]um ${y1}um [expr {$axis+$u2}]um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c isosub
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
    draw::pad $name [expr {$axis+$u}] $y 0.6
}

# Latch NMOS pair, common centroid over two rows
# Row one holds A then B with gate contacts on top, row two B then A with
# gate contacts below. Drains face the axis, sources face the dummies.
proc sense_amp::latch_pair {} {
    # Gate pads are one contact wide, and the drain metal covers only the end
    # where the drain leaves the row, so little of it lies beside the gate of
    # the other node.
    set finger {w 1.5 l 0.5 nf 1 guard 0 viagate 1}
    device sky130_fd_pr__nfet_01v8 finger_a1 -1.54 17.54 [dict merge $finger {topc 1 botc 0 viasrc -30}]
    device sky130_fd_pr__nfet_01v8 finger_b1 1.54 17.54 [dict merge $finger {topc 1 botc 0 viadrn -30}]
    device sky130_fd_pr__nfet_01v8 finger_b2 -1.54 12.6 [dict merge $finger {topc 0 botc 1 viasrc +30}]
    device sky130_fd_pr__nfet_01v8 finger_a2 1.54 12.6 [dict merge $finger {topc 0 botc 1 viadrn +30}]

    # dummies on VSS
    device_pair sky130_fd_pr__nfet_01v8 dummy_row1 4.02 17.54 [dict merge $finger {topc 1 botc 0}]
    device_pair sky130_fd_pr__nfet_01v8 dummy_row2 4.02 12.6 [dict merge $finger {topc 0 botc 1}]
    pair m1 3.51 18.24 4.53 18.68
    pair m1 3.51 11.46 4.53 11.90
    pair m1 4.30 9.91 4.53 20.23

    # substrate taps, one per finger
    foreach y {16.27 13.87} {
        tap psubdiff psc -2.08 [expr {$y-0.25}] -0.80 [expr {$y+0.25}]
        tap psubdiff psc 0.80 [expr {$y-0.25}] 2.08 [expr {$y+0.25}]
    }

    # isolated substrate regions
    # Each carries its net's name, which names the region in the extraction
    # and tells the substrate network script which half it holds.
    region SUBA -2.38 15.72 -0.50 18.83
    region SUBB 0.50 15.72 2.38 18.83
    region SUBB -2.38 11.31 -0.50 14.42
    region SUBA 0.50 11.31 2.38 14.42

    # tail from the sources
    pair m1 1.82 13.0 2.05 17.0
    pair m1 1.91 9.91 2.10 12.2
    pair m1 1.91 17.0 2.10 20.23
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
    # so the stubs of both nets add up to the same length. In both rows the
    # drain that joins the inner track rises on metal 2, clear of its own
    # gate stub.
    rect m1 -1.17 18.2 -1.01 19.75
    wire m1 0.2 -1.54 18.6 -1.54 18.99
    wire m1 0.2 1.54 18.6 1.54 19.75
    foreach {u y} {-1.09 19.75  1.54 19.75  -0.45 19.75  -1.54 18.99  0.45 18.99  1.135 17.95} {
        via m1-m2 $u $y
    }
    wire m2 0.3 -1.09 19.75 1.54 19.75
    wire m2 0.3 -1.54 18.99 1.09 18.99
    wire m2 0.2 1.135 17.95 1.135 18.99

    # cross coupling below row two
    rect m1 -1.17 10.39 -1.01 11.95
    wire m1 0.2 -1.54 11.6 -1.54 11.15
    wire m1 0.2 1.54 11.6 1.54 10.39
    foreach {u y} {-1.54 11.15  -0.45 11.15  -1.09 10.39  1.54 10.39  0.45 10.39  1.135 12.25} {
        via m1-m2 $u $y
    }
    wire m2 0.3 -1.54 11.15 1.09 11.15
    wire m2 0.2 1.135 11.15 1.135 12.25
    wire m2 0.3 -1.09 10.39 1.54 10.39

    # shields between the crossing tracks, tied to the dummy bars
    foreach y {19.37 10.77} {
        wire m2 0.14 -4.415 $y 4.415 $y
        via_pair m1-m2 4.415 $y
    }

    # spines down the axis, with a substrate shield between them
    wire_pair m1 0.2 0.45 9.91 0.45 20.23
    rect m1 -0.1 9.6 0.1 20.54

    # exits through the ring
    # Spines, tail bars and dummy bars leave below. Above they end in the same
    # via, and the spines in the same stub with a shield between, so the
    # tracks over row one see what the tracks under row two see.
    foreach u {0.45 2.005 4.415} {
        via_pair m1-m2 $u 9.91
        via_pair m1-m2 $u 20.23
    }
    wire_pair m2 0.2 0.45 20.23 0.45 21.5
    rect m2 -0.07 20.04 0.07 21.5
    via m1-m2 0 20.79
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
    # The spines come back down to metal 1 below the rail, so the crossing
    # tracks can pass over them.
    rect m1 -5.8 8.3 5.8 8.8
    wire_pair m2 0.3 4.415 9.95 4.415 8.55
    via_pair m1-m2 4.415 8.55
    wire_pair m2 0.3 2.005 9.95 2.005 7.9
    wire_pair m2 0.3 2.005 7.9 5.18 7.9
    via_pair m1-m2 5.18 7.9
    wire_pair m2 0.2 0.45 9.95 0.45 7.75
    via_pair m1-m2 0.45 7.75
    wire_pair m1 0.2 0.45 7.75 0.45 4.1

    # tail halves and inverter NMOS
    device_pair sky130_fd_pr__nfet_01v8 tail 5.4 7.6 {w 1.0 l 0.15 nf 1 guard 0 topc 0 botc 1}
    device_pair sky130_fd_pr__nfet_01v8 inverter_n 4.1 7.1 {w 2.0 l 0.15 nf 1 guard 0 topc 0 botc 1}
    pair m1 5.505 8.0 5.735 8.5
    pair m1 4.205 8.0 4.435 8.5

    # PMOS row
    device_pair sky130_fd_pr__pfet_01v8 isolation 5.4 2.8 {w 1.0 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device_pair sky130_fd_pr__pfet_01v8 inverter_p 4.1 2.88 {w 0.84 l 0.15 nf 1 guard 0 topc 1 botc 0}
    device_pair sky130_fd_pr__pfet_01v8 load_dummy 2.9 2.55 {w 1.5 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 1}
    device_pair sky130_fd_pr__pfet_01v8 load 1.5 2.55 {w 1.5 l 0.5 nf 1 guard 0 topc 1 botc 0 viagate 1}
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

    # inner node tracks
    # From the bottom: the node's own pair (sn left, snb right), a VSS
    # shield, the sn crossing, SAE, the snb crossing and a second shield.
    # Each crossing has SAE on one side and a shield on the other.
    wire_pair m2 0.3 0.45 4.1 4.95 4.1
    wire m2 0.2 -1.8 4.7 1.8 4.7
    wire m2 0.3 -0.45 5.25 1.5 5.25
    wire m2 0.3 -5.4 5.9 5.4 5.9
    wire m2 0.3 0.45 6.55 -1.5 6.55
    wire m2 0.2 -1.8 7.15 1.8 7.15

    # shields along the spines
    # VSS strips run between the spines and between each spine and the gate
    # stub of the far load. The piece over the ring is tied to the substrate,
    # like the one between the stubs above row one.
    rect m1 -0.1 4.45 0.1 8.3
    rect m2 -0.07 7.15 0.07 8.75
    rect m2 -0.07 9.05 0.07 10.1
    foreach y {4.7 7.15 8.55 9.35} {
        via m1-m2 0 $y
    }
    pair m1 0.905 4.7 1.045 7.15
    foreach y {4.7 7.15} {
        via_pair m1-m2 0.975 $y
    }

    # gates of the tail and the isolation PMOS
    wire_pair m1 0.2 5.4 6.8 5.4 3.6
    via_pair m1-m2 5.4 5.9

    # inverters, isolation sources and load drains on their own side
    # The inverter gate runs up on the outer side, away from the output strip.
    pair m1 3.955 3.505 4.55 3.76
    pair m1 4.35 3.505 4.55 5.94
    pair m1 4.1 5.69 4.55 5.94
    pair m1 3.63 2.9 3.815 8.1
    pair m1 3.765 1.88 3.995 3.0
    via_pair m1-m2 3.88 2.05
    wire_pair m2 0.3 3.88 2.05 3.88 0.3
    pair m1 4.955 3.0 5.115 4.1
    foreach u {4.95 4.45 0.45} {
        via_pair m1-m2 $u 4.1
    }

    # load drains rise on metal 2, clear of their own gate stubs
    via_pair m1-m2 1.105 2.55
    wire_pair m2 0.2 1.105 2.55 1.105 4.1

    # load gates cross over
    # The sn stub runs on past its via to the height of the snb stub.
    wire_pair m1 0.2 1.5 3.6 1.5 6.55
    foreach {u y} {-0.45 5.25  1.5 5.25  0.45 6.55  -1.5 6.55} {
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
        VSS -5.5 8.55  SAE 0 5.9  VDDP 0 1.15
        OUTB -3.88 0.3  OUT 3.88 0.3
    } {
        dict set pins $name [sense_amp::pin $name $u $y]
    }

    select top cell
    set bbox [draw::selected_box]
    select clear
    return [dict create bbox $bbox pins $pins]
}
