#!/usr/bin/env tclsh
# Project tests: the pattern deck generator and the sequencer RTL build.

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

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set committed [read [set f [open benches/pattern.sp]]][close $f]
set generated [exec tclsh benches/pattern.tcl]

# generated deck
check "pattern deck matches its generator" {
    expect "committed deck" [string equal [string trimright $committed] [string trimright $generated]] 1
}

# address valid exactly inside the setup and hold window of each edge
check "row 48 at the first edge, another drawn row outside its window" {
    expect "address at 20.0 ns" [address_at $generated 20.0e-9] 48
    expect "address at 19.5 ns" [address_at $generated 19.5e-9] [expr {48 ^ 15}]
    expect "address at 20.7 ns" [address_at $generated 20.7e-9] [expr {48 ^ 15}]
}
check "row 53 in the sixth cycle, both orders of the window edges" {
    expect "address at 60.0 ns" [address_at $generated 60.0e-9] 53
    expect "address at 59.65 ns" [address_at $generated 59.65e-9] 53
    expect "address at 60.55 ns" [address_at $generated 60.55e-9] 53
    # before the window the pins still carry the last cycle's opposite row
    expect "address at 59.5 ns" [address_at $generated 59.5e-9] [expr {52 ^ 15}]
}

# write enable and data: writes in cycles 0 to 15 and 32 to 47, inverse pass after
check "write enable and data at the edges" {
    expect "WE in cycle 0" [pwl_at $generated we 20.0e-9 1.8] 1.8
    expect "WE in cycle 16" [pwl_at $generated we 148.0e-9 1.8] 0
    expect "D for row 49, first pass" [pwl_at $generated d 28.0e-9 1.8] 1.8
    expect "D for row 49, inverse pass" [pwl_at $generated d 284.0e-9 1.8] 0
    expect "WE just after hold, cycle 0" [pwl_at $generated we 20.7e-9 1.8] 0
    expect "D in the read of row 48, which holds 0" [pwl_at $generated d 148.0e-9 1.8] 1.8
    expect "D in the inverse read of row 48, which holds 1" [pwl_at $generated d 404.0e-9 1.8] 0
}

# read checks: 32 reads, expected values alternate over the rows
check "32 reads with the checkerboard expectations" {
    set reads [regexp -all -line {^meas tran q\d+ find v\(q\)} $generated]
    expect "reads" $reads 32
    expect "first read (row 48, 0)" [regexp -line {^let ok = ok \+ \(q16 lt supply / 2\)$} $generated] 1
    expect "second read (row 49, 1)" [regexp -line {^let ok = ok \+ \(q17 gt supply / 2\)$} $generated] 1
    expect "inverse pass, row 48" [regexp -line {^let ok = ok \+ \(q48 gt supply / 2\)$} $generated] 1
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

# sequencer RTL builds and lints clean
check "sequencer compiles in Icarus" {
    exec iverilog -g2012 -o build/rtl/test_build.vvp rtl/offset_sequencer.sv
}
check "sequencer lints clean in Verilator" {
    exec verilator --lint-only -Wall rtl/offset_sequencer.sv
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
