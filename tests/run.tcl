#!/usr/bin/env tclsh
# Project tests: generators, sequencer build, access read checks, power block

set passed 0
set failed 0
set misses [list]

proc check {name script} {
    global passed failed misses
    if {[catch {uplevel 1 $script} result]} {
        incr failed
        lappend misses "$name: $result"
        puts "FAIL $name: $result"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc expect {what got want} {
    if {$got ne $want} {error "$what is $got, expected $want"}
}

# PWL source value at a time, from the generated deck
proc pwl_at {deck source time vdd} {
    # list parsing strips the braces of {vdd}
    set text [string map [list "\n+ " " "] $deck]
    if {![regexp -line "^V$source \\S+ 0 pwl\\((.*)\\)$" $text -> body]} {
        error "no PWL source V$source"
    }
    set value 0
    foreach {t v} $body {
        set t [expr {[string trimright $t n] * 1e-9}]
        if {$t > $time + 1e-15} break
        set value [expr {$v eq "vdd" ? $vdd : $v}]
    }
    return $value
}

proc address_at {deck time} {
    set row 0
    foreach bit {5 4 3 2 1 0} {
        set row [expr {($row << 1) | ([pwl_at $deck a$bit $time 1.8] > 0.9)}]
    }
    return $row
}

source [file join [file dirname [file dirname [file normalize [info script]]]] mk common.tcl]
set generated [exec tclsh benches/pattern.tcl]

# committed file against a fresh run of its generator
proc matches_generator {output generator} {
    set committed [read [set f [open $output]]][close $f]
    set fresh [exec tclsh $generator]
    expect "committed $output" [string equal [string trimright $committed] [string trimright $fresh]] 1
}

# generated netlists
check "pattern deck matches its generator" {
    matches_generator benches/pattern.sp benches/pattern.tcl
}
check "control netlist matches its generator" {
    matches_generator circuits/control.spice circuits/control.tcl
}

# address valid exactly inside the setup and hold window of each edge
check "row 48 at the first edge, another drawn row outside its window" {
    expect "address at 20.0 ns" [address_at $generated 20.0e-9] 48
    expect "address at 19.3 ns" [address_at $generated 19.3e-9] [expr {48 ^ 15}]
    expect "address at 20.7 ns" [address_at $generated 20.7e-9] [expr {48 ^ 15}]
}
check "row 53 in the sixth cycle, both orders of the window edges" {
    expect "address at 60.0 ns" [address_at $generated 60.0e-9] 53
    expect "address at 59.45 ns" [address_at $generated 59.45e-9] 53
    expect "address at 60.55 ns" [address_at $generated 60.55e-9] 53
    # before the window the pins still carry the last cycle's opposite row
    expect "address at 59.3 ns" [address_at $generated 59.3e-9] [expr {52 ^ 15}]
}

# write enable and data: writes in cycles 0 to 15, reads from cycle 20, inverse
# writes from cycle 37 and inverse reads from cycle 57
check "write enable and data at the edges" {
    expect "WE in cycle 0" [pwl_at $generated we 20.0e-9 1.8] 1.8
    expect "WE in cycle 20" [pwl_at $generated we 180.0e-9 1.8] 0
    expect "D for row 49, first pass" [pwl_at $generated d 28.0e-9 1.8] 1.8
    expect "D for row 49, inverse pass" [pwl_at $generated d 324.0e-9 1.8] 0
    expect "WE just after hold, cycle 0" [pwl_at $generated we 20.7e-9 1.8] 0
    expect "D in the read of row 48, which holds 0" [pwl_at $generated d 180.0e-9 1.8] 1.8
    expect "D in the inverse read of row 48, which holds 1" [pwl_at $generated d 476.0e-9 1.8] 0
}

# column 1 writes in cycles 16 to 19 (rows 63, 62, 55, 48) and 53 to 56
check "column 1 writes carry the opposite of column 0" {
    foreach {time row data} {148.0 63 0 156.0 62 1.8 164.0 55 0 172.0 48 1.8 444.0 63 1.8 468.0 48 0} {
        set t [expr {$time * 1e-9}]
        expect "address at $time ns" [address_at $generated $t] $row
        expect "COL1 at $time ns" [pwl_at $generated col1 $t 1.8] 1.8
        expect "COL0 at $time ns" [pwl_at $generated col0 $t 1.8] 0
        expect "WE at $time ns" [pwl_at $generated we $t 1.8] 1.8
        expect "D at $time ns" [pwl_at $generated d $t 1.8] $data
    }
}
check "column 0, a read and another row outside a column 1 write's window" {
    expect "COL0 at 148.7 ns" [pwl_at $generated col0 148.7e-9 1.8] 1.8
    expect "COL1 at 148.7 ns" [pwl_at $generated col1 148.7e-9 1.8] 0
    expect "WE at 148.7 ns" [pwl_at $generated we 148.7e-9 1.8] 0
    expect "address at 148.7 ns" [address_at $generated 148.7e-9] [expr {63 ^ 15}]
    expect "COL0 at 155.3 ns" [pwl_at $generated col0 155.3e-9 1.8] 1.8
    expect "COL0 at 155.65 ns" [pwl_at $generated col0 155.65e-9 1.8] 0
}
check "column 1 read-backs of row 63 in cycles 36 and 73" {
    foreach {time data} {308.0 1.8 604.0 0} {
        set t [expr {$time * 1e-9}]
        expect "address at $time ns" [address_at $generated $t] 63
        expect "COL1 at $time ns" [pwl_at $generated col1 $t 1.8] 1.8
        expect "COL0 at $time ns" [pwl_at $generated col0 $t 1.8] 0
        expect "WE at $time ns" [pwl_at $generated we $t 1.8] 0
        expect "D at $time ns" [pwl_at $generated d $t 1.8] $data
    }
    set unused [regexp -all -inline -line {^Vcol[23] .*} $generated]
    expect "COL2 and COL3 sources" [llength $unused] 2
    foreach line $unused {
        if {[string match *vdd* $line]} {error "unused column driven high: $line"}
    }
}

# read checks: 32 reads, expected values alternate over the rows
check "32 reads with the checkerboard expectations" {
    set reads [regexp -all -line {^let ok = ok \+ \(q\d+ [gl]t supply / 2\)$} $generated]
    expect "reads counted in bits_ok" $reads 32
    expect "first read (row 48, 0)" [regexp -line {^let ok = ok \+ \(q20 lt supply / 2\)$} $generated] 1
    expect "second read (row 49, 1)" [regexp -line {^let ok = ok \+ \(q21 gt supply / 2\)$} $generated] 1
    expect "inverse pass, row 48" [regexp -line {^let ok = ok \+ \(q57 gt supply / 2\)$} $generated] 1
    expect "column 1 read-backs in bits_ok" [regexp -line {^let ok = ok \+ \(q(36|73) } $generated] 0
}

# column_writes_ok: both read-backs and the column 0 reads of rows 48, 55, 62, 63
check "10 reads counted in column_writes_ok" {
    set counted [list]
    foreach {line index test} [regexp -all -inline -line {^let column_ok = column_ok \+ \(q(\d+) ([gl]t) supply / 2\)$} $generated] {
        lappend counted $index$test
    }
    expect "reads" $counted {20lt 27gt 34lt 35gt 36lt 57gt 64lt 71gt 72lt 73gt}
}
check "every read expects the opposite of the read before it" {
    set previous ""
    foreach {line index test} [regexp -all -inline -line {^let \w+ = \w+ \+ \(q(\d+) ([gl]t) supply / 2\)$} $generated] {
        if {$index eq [lindex $previous 0]} {
            expect "second test of q$index" $test [lindex $previous 1]
            continue
        }
        if {$previous ne "" && $test eq [lindex $previous 1]} {
            error "q$index expects $test like q[lindex $previous 0]"
        }
        set previous [list $index $test]
    }
    expect "reads" [regexp -all -line {^meas tran q\d+ find v\(q\)} $generated] 34
}
check "every read is measured before the transient ends" {
    regexp -line {^tran \S+ ([\d.]+)n$} $generated -> stop
    foreach {line at} [regexp -all -inline -line {^meas tran q\d+ find v\(q\) at=([\d.]+)n$} $generated] {
        if {$at >= $stop} {error "read at $at ns after the stop at $stop ns"}
    }
    expect "stop" $stop 613.0
}
check "both figures printed" {
    expect "bits_ok" [regexp -line {^echo "bits_ok = \$&ok"$} $generated] 1
    expect "column_writes_ok" [regexp -line {^echo "column_writes_ok = \$&column_ok"$} $generated] 1
}
check "column_writes row asks for every counted read" {
    set config [read [set f [open signoff/readpath.toml]]][close $f]
    if {![regexp {name = "column_writes"\nfigure = "pattern.column_writes_ok"\nmin = (\d+)\n} $config -> min]} {
        error "no column_writes row with a min"
    }
    expect "min" $min [regexp -all -line {^let column_ok = column_ok \+} $generated]
}

# output load on Q
check "Q drives 20 um of wire and a flop's D input" {
    expect "wire" [regexp -line {^CwQ q 0 3f$} $generated] 1
    expect "flop" [regexp -line {^X\w+ 0 q 0 0 vdd vdd (\w+) sky130_fd_sc_hd__dfxtp_1$} $generated -> output] 1
    if {[string tolower $output] eq "q"} {error "flop output shorted to q"}
}

# a garbled row count must fail
check "garbled row count is refused" {
    if {![catch {exec tclsh benches/pattern.tcl many} message]} {
        error "generator accepted 'many'"
    }
}
check "row count beyond the drawn rows is refused" {
    if {![catch {exec tclsh benches/pattern.tcl 17} message]} {
        error "generator accepted 17 rows"
    }
}

# Substrate network generator
proc substrate_network {drawing} {
    global root
    set output [file join $root build test [file rootname [file tail $drawing]].spice]
    file mkdir [file dirname $output]
    exec tclsh layout/substrate_network.tcl $drawing $output
    read_text $output
}

proc values_of {text pattern} {
    set values {}
    foreach {line value} [regexp -all -inline -line "^$pattern \\S+ \\S+ (\\S+)" $text] {
        lappend values $value
    }
    return $values
}

# Four 2 um regions in a quad (A1 and B1 above B2 and A2), a ring round them,
# one NMOS outside and an n-well, in tests/cases/substrate_quad.mag
check "substrate network: logic block, C0 and taps of the quad case" {
    set network [substrate_network tests/cases/substrate_quad.mag]
    expect "logic box" [regexp -line {^\*   logic       32 -47 132 53,} $network] 1
    # a quarter of 800 gates at 1.5 fF, and 100 um x 100 um of taps at 1700 ohm
    # each, one every 14 um of 2.72 um rows
    set c0 [tcl::mathop::+ {*}[values_of $network {C0_\d+_\d+}]]
    if {abs($c0 - 300e-15) > 3e-15} {error "C0 adds up to $c0"}
    set conductance 0
    foreach ohms [values_of $network {Rtap_\d+_\d+}] {set conductance [expr {$conductance + 1.0/$ohms}]}
    set taps [expr {10000/(14*2.72)}]
    if {abs(1.0/$conductance - 1700/$taps) > 0.01*1700/$taps} {error "logic taps in parallel give [expr {1.0/$conductance}] ohm"}
}
check "substrate network: well sheet resistors follow Rsh dx / h" {
    set network [substrate_network tests/cases/substrate_quad.mag]
    set count 0
    foreach {line ohms dx h} [regexp -all -inline -line {^Rw_\S+ \S+ \S+ (\S+) \$ d[xy] (\S+) h (\S+)$} $network] {
        if {abs($ohms - 3816.0*$dx/$h) > 0.002*$ohms} {error "$line"}
        incr count
    }
    if {$count < 100} {error "only $count well sheet resistors"}
}
check "substrate network: side-by-side pair takes the east regions for SUBA" {
    set network [substrate_network tests/cases/substrate_quad.mag]
    # tap 0 is in A1 (west), tap 1 in B1 (east)
    expect "A1 to SUBA" [regexp -line {^Rgroup0_a_\S+ SUBA \S+ \{side \? 1e12 : [\d.]+\}} $network] 1
    expect "A1 to SUBB" [regexp -line {^Rgroup0_b_\S+ SUBB \S+ \{side \? [\d.]+ : 1e12\}} $network] 1
    expect "B1 to SUBA" [regexp -line {^Rgroup1_a_\S+ SUBA \S+ \{side \? [\d.]+ : 1e12\}} $network] 1
    expect "ring" [regexp -line {^Rring0_\S+ VSUB \S+ \{ring \? [\d.]+ : 1e12\}} $network] 1
    expect "NMOS body outside the regions" [regexp -line {^Rbody0_\S+ VSUB \S+ \{ring \? 1e12 : [\d.]+\}} $network] 1
}
check "substrate network refuses a region with no label" {
    if {![catch {substrate_network tests/cases/substrate_unlabelled.mag} message]} {
        error "generator accepted an unlabelled region"
    }
    if {![string match "*carries no SUBA or SUBB label*" $message]} {error $message}
}

# sequencer RTL builds and lints clean
check "sequencer compiles in Icarus" {
    file mkdir build/rtl
    exec iverilog -g2012 -o build/rtl/test_build.vvp rtl/offset_sequencer.sv
}
check "sequencer lints clean in Verilator" {
    exec verilator --lint-only -Wall rtl/offset_sequencer.sv
}

# simulation helpers
proc require {command} {
    if {[auto_execok $command] eq ""} {error "$command is not on the PATH"}
}

# figures printed as "name = value", by echo or by meas
proc printed_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^(\w+)\s+=\s+(\S+)} $line -> name value]} continue
        if {![string is double -strict $value]} {error "unparsed figure line: $line"}
        dict set figures $name $value
    }
    return $figures
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {error "no figure $name"}
    return [dict get $figures $name]
}

proc within {figures name low high} {
    set value [figure $figures $name]
    if {$value < $low || $value > $high} {error "$name is $value, expected $low to $high"}
}

# plain ngspice run of a deck from the current folder
proc run_deck {deck} {
    require ngspice
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $deck: [lindex [split [string trim $output] \n] end]"
    }
    if {[regexp -nocase -line {^.*\m(error|aborted|interrupted)\M.*$} $output line]} {
        error "ngspice on $deck: $line"
    }
    return $output
}

# Access read checks
# Each case drives CLK and Q with known edges (see the deck) through the
# testbench's own include. An empty answer means the figure must not be printed.
set read_cases {
    access_reads_rise_slower {read_ok 1 access_rise_ns 1.5 access_fall_ns 1.2 access_ns 1.5}
    access_reads_fall_slower {read_ok 1 access_rise_ns 1.1 access_fall_ns 2.3 access_ns 2.3}
    access_reads_no_rise     {read_ok 0 access_rise_ns {} access_fall_ns {} access_ns {}}
    access_reads_stuck_high  {read_ok 0 access_rise_ns 1.5 access_fall_ns {} access_ns {}}
    access_reads_starts_high {read_ok 0 access_rise_ns {} access_fall_ns 1.2 access_ns {}}
}

# wrong answers over every case, run from a folder that holds benches/access_reads.inc
proc read_check_misses {folder} {
    global root read_cases
    set misses {}
    foreach {case answers} $read_cases {
        cd $folder
        try {
            set output [run_deck [file join $root tests cases $case.sp]]
        } finally {
            cd $root
        }
        set figures [printed_figures $output]
        dict for {name answer} $answers {
            if {$answer eq ""} {
                if {[dict exists $figures $name]} {
                    lappend misses "$case: printed $name = [dict get $figures $name]"
                }
            } elseif {![dict exists $figures $name]} {
                lappend misses "$case: no $name"
            } elseif {abs([dict get $figures $name] - $answer) > 0.005} {
                lappend misses "$case: $name is [dict get $figures $name], expected $answer"
            }
        }
    }
    return $misses
}

check "access read checks against known edges" {
    set misses [read_check_misses $root]
    if {[llength $misses]} {error [join $misses "; "]}
}

# The planted bug is applied to a copy of the include in build/, and the cases
# run from that copy must then fail on the rise-slower read.
check "read checks catch swapped read samples" {
    require patch
    set copy [file join $root build test swapped_read_samples]
    file delete -force $copy
    file mkdir $copy/benches
    file copy benches/access_reads.inc $copy/benches/
    exec patch --force --quiet -p1 -d $copy < tests/faults/swapped_read_samples.patch
    if {[read_text $copy/benches/access_reads.inc] eq [read_text benches/access_reads.inc]} {
        error "the patch changed nothing"
    }
    set misses [read_check_misses $copy]
    if {"access_reads_rise_slower: read_ok is 0, expected 1" ni $misses} {
        error "the swap went unnoticed: [expr {[llength $misses] ? [join $misses "; "] : "every answer right"}]"
    }
}

# Power block at tt through signoff
# signoff's summary line is cut short, so the figures come from the run's log.
# signoff exits non-zero when a row is outside its limit. That verdict is
# signoff's own, so only a missing figure stops the test here.
check "power block at tt against its known answers" {
    require signoff
    set out build/test/power_block
    file delete -force $out
    catch {exec signoff sim signoff/readpath.toml power_block --corner tt --samples 0 --out $out 2>@1} printed
    if {![regexp -line {^power_block tt: \w+=} $printed] || ![regexp {runs in (\S+)} $printed -> runs]} {
        error "the run printed no figures: [string trim $printed]"
    }
    set log [read_text $runs/power_block/tt/run.log]
    if {[regexp -nocase -line {^.*\m(error|aborted|interrupted)\M.*$} $log line]} {error "ngspice: $line"}
    set figures [printed_figures $log]

    # The sense divider (14/23 of VDDP) meets the reference (13/23 of VDD) at
    # 13/14 of VDD, 92.86%, on the slow ramp.
    within $figures trip_pct 92.36 93.36

    # RDY rises only after the trip, and VDDP never passes VDD.
    within $figures vddp_at_rdy_pct 92.86 100
    within $figures rewake_vddp_pct 92.86 100
    if {[figure $figures vddp90_ns] >= [figure $figures wake1_rdy_ns]} {
        error "RDY rose before VDDP reached 90%"
    }

    # The ready latch holds RDY high while RBLOK pulses low.
    within $figures rdy_drops 0 0
    within $figures rdy_min_read_v 1.75 1.85

    # Once RDY is latched the detector and both dividers are off.
    within $figures detector_en_after_rdy_v -0.05 0.05

    # Awake, Q follows QP, which the testbench ties to VDDP.
    within $figures q_awake_v 1.75 1.85

    # In power-down Q is isolated to 0, PDC holds the wordline clamps on, and
    # the 3 kohm load drains VDDP (about 13 ns with 4.2 pF) long before 1.2 us.
    within $figures q_sleep_v -0.05 0.05
    within $figures pdc_sleep_v 1.75 1.85
    within $figures vddp_parked_v -0.05 0.05
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
