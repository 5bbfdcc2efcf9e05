#!/usr/bin/env tclsh
# Crossing runs of the read path, with their figures in build/crossings/summary.txt

set config crossings/crossings.toml
set top build/crossings
set parallel 3

set crossings {ss_cold_passives_low ff_hot_low_supply ff_hot_low_supply_passives_high
    ff_hot_passives_high}
set hot {ff_hot_low_supply ff_hot_low_supply_passives_high ff_hot_passives_high ff sf}

# The nearest CI corners run in the same tree, so that a change since the last
# CI run does not pass for a crossing effect.
set references {ss ff sf}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

source [file join [file dirname [file dirname [file normalize [info script]]]] mk common.tcl]

foreach tool {signoff ngspice tclsh} {
    if {[auto_execok $tool] eq ""} {fail "$tool is not on the PATH"}
}
if {![file isfile build/rtl/offset_sequencer.vvp]} {
    fail "build/rtl/offset_sequencer.vvp is missing (make rtl)"
}

# runs, longest first
# Each job is {run bench corner at}, and its run name is its --out folder.
set jobs {}
foreach corner $hot {
    foreach stored {0 1} {
        lappend jobs [list offset_${corner}_stored$stored offset $corner stored=$stored]
    }
}
foreach bench {access wake sleep power_block} {
    foreach corner [concat $crossings $references] {
        lappend jobs [list ${bench}_$corner $bench $corner {}]
    }
}

# revision of the run
set revision [exec git rev-parse --short HEAD]
set changes [exec git status --short -- circuits benches]
if {$changes ne ""} {append revision " with uncommitted changes"}
file mkdir $top
set channel [open $top/changes.diff w]
puts -nonewline $channel [exec git diff -- circuits benches]
close $channel
set started [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

# job pool
set queue $jobs
set running 0
set finished 0

proc launch {} {
    global queue running parallel config top output started_at
    while {$running < $parallel && [llength $queue] > 0} {
        set queue [lassign $queue job]
        lassign $job run bench corner at
        set command [list signoff sim $config $bench --corner $corner --samples 0]
        if {$at ne ""} {lappend command --at $at}
        lappend command --out $top/$run
        set output($run) ""
        set started_at($run) [clock milliseconds]
        if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
            set output($run) "could not start: $channel\n"
            finish $run 127
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $run $channel]
        incr running
        puts "start $run (process [pid $channel])"
    }
}

proc collect {run channel} {
    global output running
    append output($run) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set code -1
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS"} {set code [lindex $error 2]}
    }
    incr running -1
    finish $run $code
    launch
}

proc finish {run code} {
    global output exit_code seconds started_at finished top
    set exit_code($run) $code
    set seconds($run) [expr {([clock milliseconds] - $started_at($run)) / 1000.0}]
    set log [open $top/$run.log w]
    puts -nonewline $log $output($run)
    close $log
    puts [format "done  %s, exit %d, %.0f s" $run $code $seconds($run)]
    incr finished
}

launch
set total [llength $jobs]
while {$finished < $total} {
    vwait finished
}

# figures and rows of each run
# Figures are read from ngspice's own log, because signoff's line shortens
# long lists. A name printed twice keeps both values.
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
set table {}
set rows {}
set failures 0
set misses 0
foreach job $jobs {
    lassign $job run bench corner at
    set where $corner
    if {$at ne ""} {append where " $at"}
    set problems {}

    set logs [glob -nocomplain $top/$run/spec/$bench/*/run.log]
    if {[llength $logs] != 1} {
        lappend problems "[llength $logs] ngspice logs"
    }

    set count 0
    foreach path $logs {
        foreach line [split [read_text $path] "\n"] {
            if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*(\\S+)" $line -> name value]} {
                if {![regexp "^$number\$" $value]} {
                    lappend problems "$name printed as $value"
                }
                lappend table [list $bench $where $name $value]
                incr count
            }
        }
    }
    if {$count == 0} {lappend problems "no figure"}

    # signoff sim exits 1 when a row is missed, which the row lines record
    set missed 0
    foreach line [split $output($run) "\n"] {
        if {[string match "row *" $line]} {
            lappend rows "$run: $line"
            if {![regexp {^row \S+, met } $line]} {incr missed}
        } elseif {[string match -nocase "*not measured*" $line]} {
            lappend problems [string trim $line]
        }
    }
    incr misses $missed
    if {$exit_code($run) != 0 && !($exit_code($run) == 1 && $missed > 0)} {
        lappend problems "signoff exit $exit_code($run)"
    }

    foreach problem $problems {
        lappend table [list $bench $where FAILED $problem]
        incr failures
    }
}

# summary
set widths {0 0 0}
foreach entry $table {
    foreach column {0 1 2} {
        set length [string length [lindex $entry $column]]
        if {$length > [lindex $widths $column]} {lset widths $column $length}
    }
}
lassign $widths bench_width where_width name_width
set summary [open $top/summary.txt w]
puts $summary "tclsh crossings/run.tcl, started $started, revision $revision"
foreach line [split $changes "\n"] {puts $summary "  $line"}
puts $summary ""
puts $summary [format "%-*s  %-*s  %-*s  %s" $bench_width bench $where_width corner \
    $name_width figure value]
foreach entry $table {
    lassign $entry bench where name value
    puts $summary [format "%-*s  %-*s  %-*s  %s" $bench_width $bench $where_width $where \
        $name_width $name $value]
}
puts $summary ""
puts $summary "rows"
foreach line $rows {puts $summary $line}
puts $summary ""
puts $summary "wall time (s)"
foreach job $jobs {
    set run [lindex $job 0]
    puts $summary [format "%-*s  %.0f" 48 $run $seconds($run)]
}
close $summary

foreach line $rows {puts $line}
puts "[llength $jobs] runs, [llength $rows] rows printed, $misses missed, $failures failures"
puts "summary in $top/summary.txt"
if {$failures > 0} {exit 1}
