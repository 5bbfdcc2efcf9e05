#!/usr/bin/env tclsh
# Every testbench at tt with nominal devices, and a count of the rows met and missed
#
# A missed row is only reported here. A testbench that gives no figure fails,
# and so does a row whose figure was not measured. signoff's figure line is cut
# short, so the summary takes every printed figure from the runs' logs.

source [file join [file dirname [info script]] common.tcl]
set benches $argv
if {$benches eq ""} {
    puts stderr "usage: tclsh mk/tt.tcl BENCH ..."
    exit 1
}
file mkdir build/tt
set log [open build/tt_log.txt w]
set summary [open build/tt_summary.txt w]
set begin [clock seconds]
set broken [list]
set all_rows [list]

foreach bench $benches {
    set start [clock seconds]
    puts "$bench: started at [clock format $start -format %H:%M:%S]"
    set out build/tt/$bench
    catch {exec signoff sim signoff/readpath.toml $bench --corner tt --samples 0 --out $out \
        > $out.txt 2>@1}
    set printed [read_text $out.txt]
    puts -nonewline $log $printed
    puts $summary "== $bench"

    # figures from each run's log
    set figures 0
    foreach run_log [lsort [glob -nocomplain $out/spec/*/*/run.log]] {
        set run [file dirname [string range $run_log [string length $out/spec/] end]]
        foreach {line name value} [regexp -all -inline -line {^([A-Za-z_]\w*) = (\S+)$} [read_text $run_log]] {
            puts $summary "$run: $name = $value"
            incr figures
        }
    }
    set rows [regexp -all -inline -line {^row .*$} $printed]
    foreach row $rows {puts $summary $row}
    lappend all_rows {*}$rows

    if {![regexp -line "^$bench tt: \[A-Za-z_\]\\w*=" $printed] || $figures == 0} {
        lappend broken $bench
        puts "$bench: the run failed or gave no figures, see $out.txt"
    }
    puts "$bench: ended after [expr {[clock seconds] - $start}] s, $figures figures"
    foreach row $rows {puts "  $row"}
}
close $log

# count of rows
foreach {key state} {met met missed missed open measured unmeasured "not measured"} {
    set count($key) [llength [lsearch -all -regexp $all_rows "^row \[^,\]+, ${state}( on the schematic)?:"]]
}
set result "tt rows: $count(met) met, $count(missed) missed, $count(open) with no limit,\
    $count(unmeasured) not measured ([expr {[clock seconds] - $begin}] s)"
if {[llength $broken]} {append result ", failed runs: [join $broken]"}
puts $result
puts $summary $result
close $summary
exit [expr {[llength $broken] > 0 || $count(unmeasured) > 0}]
