# Drawing helpers shared by the core's layout scripts (Magic, sky130A)

namespace eval draw {}

# box and paint in microns
proc draw::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Contact cuts with their landing pads
# Magic paints a contact as the cut plus its minimum surround, so each pad is
# painted wider on both of its layers to meet the one-direction enclosures and
# the minimum areas of the thin metals.
array set draw::cut {
    li-m1  {mcon  0.17 li  0.30 m1 0.32}
    m1-m2  {via1  0.26 m1  0.34 m2 0.34}
    m2-m3  {via2  0.28 m2  0.40 m3 0.50}
    m3-m4  {via3  0.32 m3  0.50 m4 0.50}
}

proc draw::via {kind x y} {
    lassign $draw::cut($kind) contact size lower lower_size upper upper_size
    foreach {layer half} [list $lower [expr {$lower_size/2.0}] $upper [expr {$upper_size/2.0}]] {
        draw::rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    }
    set half [expr {$size/2.0}]
    draw::rect $contact [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}

# every cut from one metal up to another, at one point
proc draw::stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set i [lsearch $levels $from]
    set j [lsearch $levels $to]
    for {} {$i < $j} {incr i} {
        draw::via "[lindex $levels $i]-[lindex $levels [expr {$i+1}]]" $x $y
    }
}

# horizontal or vertical wire of a given width, centred on its track
proc draw::wire {layer width x1 y1 x2 y2} {
    set half [expr {$width/2.0}]
    if {$y1 == $y2} {
        draw::rect $layer [expr {min($x1,$x2)-$half}] [expr {$y1-$half}] [expr {max($x1,$x2)+$half}] [expr {$y1+$half}]
    } elseif {$x1 == $x2} {
        draw::rect $layer [expr {$x1-$half}] [expr {min($y1,$y2)-$half}] [expr {$x1+$half}] [expr {max($y1,$y2)+$half}]
    } else {
        error "draw::wire: $x1 $y1 to $x2 $y2 is not straight"
    }
}

# Port label on metal
# The label covers the whole rectangle so extraction and LVS see the pin.
proc draw::pin {name layer x1 y1 x2 y2 {class inout}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
    port class $class
}

# Square met2 pad labelled as a port, centred on (x, y)
# Returns the centre on the 5 nm grid.
proc draw::pad {name x y size} {
    set half [expr {$size/2.0}]
    draw::rect m2 [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    draw::pin $name m2 [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    lmap value [list $x $y] {expr {round($value*200.0)/200.0}}
}

# Kit device from its generator, lower left corner at (x, y)
# Returns the instance's bounding box in microns.
proc draw::device {generator name x y parameters} {
    box 0 0 0 0
    set defaults [sky130::${generator}_defaults]
    magic::gencell sky130::$generator $name {*}[dict merge $defaults $parameters]
    select cell $name
    lassign [draw::selected_box] x1 y1
    move [expr {$x-$x1}]um [expr {$y-$y1}]um
    return [draw::selected_box]
}

# box in microns, rounded to the 5 nm grid, whatever the display units
proc draw::selected_box {} {
    set saved [units]
    units internal
    set values [box values]
    units {*}$saved
    set scale [cif scale out]
    lmap value $values {expr {round($value*$scale*200.0)/200.0}}
}
