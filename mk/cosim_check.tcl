#!/usr/bin/env tclsh
# Can ngspice run the compiled sequencer through its Icarus shim?

proc fail {message} {
    puts stderr "cosim-check: $message"
    exit 1
}

source [file join [file dirname [info script]] common.tcl]
set vvp build/rtl/offset_sequencer.vvp
set deck tests/cases/sequencer_cosim_load.sp
set folder build/cosim_check

# shim beside the code models
set ngspice [auto_execok ngspice]
if {$ngspice eq ""} {fail "ngspice not found"}
set prefix [file dirname [file dirname [file normalize [lindex $ngspice 0]]]]
set libdir $prefix/lib/ngspice
set spinit $prefix/share/ngspice/scripts/spinit
if {[file exists $spinit]} {
    if {[regexp -line {^\s*codemodel\s+(\S+)/[^/\s]+\.cm\s*$} [read_text $spinit] -> found]} {
        set libdir $found
    }
}
if {![file exists $libdir/ivlng.so]} {
    fail "ngspice's Icarus shim ivlng.so not found in $libdir"
}

# libvvp
# The distribution's iverilog package has no libvvp, so a working iverilog
# command proves nothing here.
set library ""
set paths [list $libdir]
if {[info exists env(LD_LIBRARY_PATH)]} {lappend paths {*}[split $env(LD_LIBRARY_PATH) :]}
foreach dir $paths {
    if {$dir ne "" && [file exists $dir/libvvp.so]} {
        set library $dir/libvvp.so
        break
    }
}
if {$library eq "" && ![catch {exec ldconfig -p} cache]} {
    regexp -line {libvvp\.so\s.*=>\s*(\S+)} $cache -> library
}
if {$library eq ""} {
    fail "ivlng.so cannot load libvvp: no libvvp.so in $libdir or on the loader's path (Icarus built with --enable-libvvp provides it)"
}
if {[catch {exec ldd $library} links]} {fail "ldd cannot read $library: $links"}
set unresolved [regexp -all -inline -line {^\s*(\S+) => not found} $links]
if {$unresolved ne ""} {
    fail "ivlng.so cannot load libvvp: $library needs [lmap {line name} $unresolved {set name}]"
}

# short co-simulation
# The run folder holds a link to the sequencer, because ngspice lowers the case
# of the sim_args path.
if {![file exists $vvp]} {fail "$vvp is not built"}
file mkdir $folder
file delete $folder/offset_sequencer.vvp
file link -symbolic $folder/offset_sequencer.vvp [file normalize $vvp]
set log $folder/run.log
set status [catch {exec sh -c "cd $folder && ngspice -b [file normalize $deck]" > $log 2>@1}]
set text [read_text $log]
foreach {pattern message} [list \
    "Icarus shim failed to load VVP library" "ivlng.so cannot load libvvp ($library)" \
    "failed to load simulation binary" "ngspice cannot load its Icarus shim $libdir/ivlng.so" \
    "Unable to open input file" "Icarus cannot read $vvp"] {
    if {[string first $pattern $text] >= 0} {fail "$message, see $log"}
}
if {$status} {fail "ngspice stopped with an error, see $log"}

# TM on the sixth TCK edge after reset, CLK five edges later, CODE4 high
foreach name {tm_rise_ns clk_rise_ns code4_end_v} {
    if {![regexp -line "^$name = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        fail "the co-simulation printed no $name, see $log"
    }
    set figure($name) $value
}
if {!($figure(tm_rise_ns) > 65 && $figure(tm_rise_ns) < 66
      && $figure(clk_rise_ns) > 115 && $figure(clk_rise_ns) < 116
      && $figure(code4_end_v) > 1.7)} {
    fail "the sequencer ran with TM at $figure(tm_rise_ns) ns, CLK at $figure(clk_rise_ns) ns and CODE4 at $figure(code4_end_v) V, expected 65 ns, 115 ns and 1.8 V; see $log"
}
puts "ngspice runs the sequencer through $libdir/ivlng.so and $library"
