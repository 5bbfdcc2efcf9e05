#!/usr/bin/env tclsh
# Read energy of the access testbench by supply group: tclsh benches/energy_groups.tcl

# supply groups
# Each member is {subcircuit pattern ?rail?}. An instance's rail pins go to the
# first member that matches its name (glob, any case) and rail, so * takes the
# rest of a subcircuit.
# Groups split devices, not nets, so a net's charge is booked to the group of
# its driver and not of its loads. STOP_B's gates in control are in the
# replica's stop group, the cells' access gates are in the wordline drivers,
# the column mux gates are in control (XLC and XSEL drive SEL_B), and the data
# lines, restored through the mux, are in the bitline precharge. The drawn core
# is taken from its extraction, where the precharge devices are found by their
# PRE_B gates and the wiring capacitors to the rails go to the core group. Gate-load
# devices stay with their driver, because their rail pins hand back the charge
# that the driver puts on their gates.
# The replica cells touch VDDC only through gate ties and an idle access
# device, and the bit cells discharge the bitline to VSS, so both draw almost
# nothing from VDDC in a read.
# The decoupling row is the net charge of the VDDP capacitors over the window,
# near zero when the cycle ends where it began.
set groups {
    {latches    "control: input latches"
        {{control XL[ACWD]*}}}
    {timed      "control: wordline enable, timed lines, their gate loads"
        {{control XC[0-9]*} {control XXA*} {control XL[0-9]*}}}
    {rstart     "control: replica start and RSTART load"
        {{control XRC*} {control XRSTART*} {control XLRS*}}}
    {control    "control: decode, precharge drivers, write, select"
        {{control *}}}
    {wordline   "wordline drivers and rows"
        {{readpath XWD*}}}
    {restore    "column core: bitline precharge"
        {{column_core gate=pre_b*}}}
    {core       "column core: mux, sense amplifier, injector, taps"
        {{column_core *} {readpath XDEC*}}}
    {rwl        "replica timer: wordline driver"
        {{replica_timer XP[ABW]} {replica_timer XN[ABW]}}}
    {rbl        "replica timer: bitline precharge and cells"
        {{replica_timer XPR*} {replica_timer XR*}}}
    {detector   "replica timer: detector, trip latch, SAE driver"
        {{replica_timer XD[0-9]*} {replica_timer XL[NP]*} {replica_timer XIR*}}}
    {stop       "replica timer: wordline stop (STOP_B)"
        {{replica_timer XS[NP]*}}}
    {flag       "replica timer: precharged flag"
        {{replica_timer XF*} {replica_timer XK*}}}
    {latch      "output latch"
        {{readpath XOL*}}}
    {write      "write drivers"
        {{readpath XLW*} {column XWD*}}}
    {power      "power block (VDD)"
        {{power * vdd}}}
    {decoupling "power block: VDDP decoupling and divider"
        {{power * vddp}}}
    {cells      "bit cells (VDDC)"
        {{column XC*} {readpath XLC*}}}
}

# run settings
set config signoff/readpath.toml
set bench access
set corner tt
set figure energy_pj
set tolerance 0.02
set scratch build/energy
set top readpath

# rail names in the top subcircuit
set rails {vdd VDD vddc VDDC vddp VDDP}

proc fail {message} {
    puts stderr "energy_groups: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {fail "no file $path"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# bodies of a TOML array of tables ([[name]]), each up to the next header
proc table_blocks {toml name} {
    set blocks {}
    foreach block [lrange [split [regsub -all "\n\\\[\\\[$name\\\]\\\]" "\n$toml" "\x01"] "\x01"] 1 end] {
        regsub {\n\[.*$} $block {} block
        lappend blocks $block
    }
    return $blocks
}

# SPICE lines with continuations joined
proc logical_lines {text} {
    set lines {}
    set last -1
    foreach line [split $text \n] {
        if {[string match +* $line] && $last >= 0} {
            lset lines $last "[lindex $lines $last] [string range $line 1 end]"
            continue
        }
        lappend lines $line
        if {![regexp {^\s*(\*|$)} $line]} {set last [expr {[llength $lines] - 1}]}
    }
    return $lines
}

proc words {line} {
    regsub {\s[$;].*$} $line {} line
    return [regexp -all -inline {\S+} $line]
}

# token positions of an element's nodes, and its subcircuit for an X line
proc node_span {tokens} {
    set count [llength $tokens]
    for {set last [expr {$count - 1}]} {$last > 0} {incr last -1} {
        if {![string match *=* [lindex $tokens $last]]} break
    }
    switch -- [string tolower [string index [lindex $tokens 0] 0]] {
        x {return [list 1 [expr {$last - 1}] [string tolower [lindex $tokens $last]]]}
        m - e - g {return {1 4 {}}}
        q - j {return {1 3 {}}}
        default {return {1 2 {}}}
    }
}

proc row {width label value} {
    set digits [expr {$value != 0 && abs($value) < 0.0005 ? "%11.1e" : "%11.3f"}]
    return [format "%-*s  $digits" $width $label $value]
}

# A pattern gate=NET matches a kit MOS by its gate net, for the extracted
# core, whose devices are numbered and carry no block names.
proc member_of {subckt instance rail tokens} {
    global groups
    foreach group $groups {
        lassign $group key label members
        foreach member $members {
            lassign $member cell pattern only
            if {$cell ne $subckt || ($only ne "" && $only ne $rail)} continue
            if {[regexp {^gate=(.*)$} $pattern -> gate]} {
                if {[string match -nocase sky130_fd_pr__*fet* [lindex $tokens 5]]
                        && [string match -nocase $gate [lindex $tokens 2]]} {
                    return $key
                }
            } elseif {[string match -nocase $pattern $instance]} {
                return $key
            }
        }
    }
    return ""
}

# run name
set now [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
if {[catch {exec git rev-parse --short HEAD} revision]} {fail "no git revision: $revision"}
if {[catch {exec git status --porcelain} changes]} {fail "git status failed: $changes"}
set tree [expr {$changes eq "" ? "clean tree" : "uncommitted changes"}]

# configuration
set toml [read_text $config]
if {![regexp -line {^\s*include\s*=\s*"([^"]*)"} $toml -> limits]} {fail "$config has no include"}
if {![regexp {\ncells\s*=\s*\[([^\]]*)\]} $toml -> cell_list]} {fail "$config has no cells"}
set cells [regexp -all -inline {[A-Za-z0-9_]+} [regsub -all {"} $cell_list " "]]
if {![regexp -line {^\s*schematic\s*=\s*"([^"]*)"} $toml -> schematic]} {fail "$config has no schematic"}
set bench_block ""
foreach block [table_blocks $toml bench] {
    if {[regexp -line "^\\s*name\\s*=\\s*\"$bench\"" $block]} {set bench_block $block}
}
if {$bench_block eq ""} {fail "$config has no bench $bench"}
if {![regexp -line {^\s*deck\s*=\s*"([^"]*)"} $bench_block -> deck]} {fail "bench $bench has no deck"}
set spice_block ""
regexp {\n(\[spice\]\n.*?)(\n\[|$)} $toml -> spice_block

# drawn cells are simulated from their extraction, as signoff does
set extracted {}
foreach block [table_blocks $toml cell] {
    if {[regexp -line {^\s*name\s*=\s*"([^"]*)"} $block -> cell] && [regexp -line {^\s*layout\s*=} $block]} {
        if {[catch {exec signoff extract $config $cell 2>@1} message]} {fail "signoff extract $cell: $message"}
        dict set extracted [string map [list "{cell}" $cell] $schematic] build/extracted/$cell.spice
    }
}

# circuit files, library cells and the bench's includes
set deck_lines [logical_lines [read_text $deck]]
set sources {}
foreach cell $cells {lappend sources [string map [list "{cell}" $cell] $schematic]}
foreach line $deck_lines {
    if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> path]} {lappend sources $path}
}
set subckts {}
foreach path $sources {
    set lines [logical_lines [read_text [expr {[dict exists $extracted $path] ? [dict get $extracted $path] : $path}]]]
    dict set files $path $lines
    set open ""
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set tokens [words [lindex $lines $index]]
        set head [string tolower [lindex $tokens 0]]
        if {$head eq ".subckt"} {
            if {$open ne ""} {fail "$path: .subckt $open has no .ends"}
            set open [string tolower [lindex $tokens 1]]
            if {[dict exists $subckts $open]} {fail "$path: subcircuit $open defined twice"}
            set ports {}
            foreach token [lrange $tokens 2 end] {
                if {![string match *=* $token]} {lappend ports [string tolower $token]}
            }
            dict set subckts $open [dict create file $path start $index ports $ports]
        } elseif {$head eq ".ends"} {
            if {$open eq ""} {fail "$path: .ends without .subckt"}
            dict set subckts $open end $index
            set open ""
        }
    }
    if {$open ne ""} {fail "$path: .subckt $open has no .ends"}
}

# group members must name known subcircuits
set descend [list $top]
foreach group $groups {
    foreach member [lindex $group 2] {
        set cell [lindex $member 0]
        if {![dict exists $subckts $cell]} {fail "group [lindex $group 0]: no subcircuit $cell"}
        if {$cell ni $descend} {lappend descend $cell}
    }
}

# rewrite
# Walk down from the top through the subcircuits that hold members, tracking
# each rail's local name. A device touching both VDD and VDDP is the header,
# which stays on both rails and so feeds every VDDP group.
set top_ports [dict get $subckts $top ports]
foreach {rail name} $rails {dict set railmap $rail [string tolower $name]}
foreach rail {vdd vddc} {
    if {[dict get $railmap $rail] ni $top_ports} {fail "$top has no port [dict get $railmap $rail]"}
}
set matched {}
set used {}
set headers {}
set unassigned {}
set queue [list [list $top [dict map {rail name} $railmap {list $name}]]]
set visited {}
while {[llength $queue]} {
    set queue [lassign $queue item]
    lassign $item subckt map
    if {[dict exists $visited $subckt]} {
        if {[dict get $visited $subckt] ne $map} {fail "$subckt is placed with different rails"}
        continue
    }
    dict set visited $subckt $map
    set info [dict get $subckts $subckt]
    set path [dict get $info file]
    set lines [dict get $files $path]
    for {set index [expr {[dict get $info start] + 1}]} {$index < [dict get $info end]} {incr index} {
        set tokens [words [lindex $lines $index]]
        if {![llength $tokens] || [regexp {^[*.]} [lindex $tokens 0]]} continue
        lassign [node_span $tokens] first last type
        set nodes [string tolower [lrange $tokens $first $last]]
        set instance [lindex $tokens 0]
        if {$type in $descend} {
            set ports [dict get $subckts $type ports]
            if {[llength $ports] != [llength $nodes]} {fail "$subckt: $instance has the wrong pin count for $type"}
            set child {}
            dict for {rail names} $map {
                foreach node $nodes port $ports {
                    if {$node in $names} {dict lappend child $rail $port}
                }
            }
            lappend queue [list $type $child]
            continue
        }
        set touched {}
        dict for {rail names} $map {
            foreach node $nodes {if {$node in $names} {lappend touched $rail; break}}
        }
        if {"vdd" in $touched && "vddp" in $touched} {
            lappend headers "$subckt.$instance"
            continue
        }
        foreach rail $touched {
            set key [member_of $subckt $instance $rail $tokens]
            if {$key eq ""} {
                lappend unassigned "$subckt.$instance ($rail)"
                continue
            }
            dict incr matched $key
            if {"$key $rail" ni $used} {lappend used "$key $rail"}
            for {set position $first} {$position <= $last} {incr position} {
                if {[string tolower [lindex $tokens $position]] in [dict get $map $rail]} {
                    lset tokens $position group_${key}_$rail
                }
            }
        }
        if {[llength $touched]} {lset lines $index [join $tokens]}
    }
    dict set files $path $lines
}
foreach cell $descend {
    if {![dict exists $visited $cell]} {fail "$cell is not placed under $top"}
}
if {[llength $unassigned]} {fail "in no group: [join $unassigned {, }]"}
if {![llength $headers]} {fail "no header between VDD and VDDP"}
foreach group $groups {
    if {![dict exists $matched [lindex $group 0]]} {fail "group [lindex $group 0] matched no instance"}
}

# group sources in the top subcircuit
set info [dict get $subckts $top]
set lines [dict get $files [dict get $info file]]
set group_sources {}
foreach pair $used {
    lassign $pair key rail
    lappend group_sources "Vgroup_${key}_$rail [dict get $railmap $rail] group_${key}_$rail 0"
}
set lines [linsert $lines [dict get $info end] {*}$group_sources]
dict set files [dict get $info file] $lines

# scratch bench
# The groups are integrated over the window of the bench's own energy measure,
# charge times supply voltage, so the header's loss is shared by charge.
set instance ""
set derived {}
set integrals {}
foreach line $deck_lines {
    set tokens [words $line]
    if {[string match -nocase x* [lindex $tokens 0]]} {
        lassign [node_span $tokens] first last type
        if {$type eq $top} {
            set instance [string tolower [lindex $tokens 0]]
            set nodes [string tolower [lrange $tokens $first $last]]
        }
    }
    if {[regexp -nocase {^\s*let\s+(\w+)\s*=(.*)$} $line -> name expression]} {
        dict lappend derived [string tolower $name] {*}[regexp -all -inline {\m[A-Za-z_]\w*} $expression]
    }
    if {[regexp -nocase {^\s*meas\s+tran\s+(\w+)\s+integ\s.*from=(\S+)\s+to=(\S+)} $line -> name from to]} {
        dict set integrals [string tolower $name] [list $from $to]
    }
}
if {$instance eq ""} {fail "$deck places no $top"}

# window of the figure's own integrals
set windows {}
set pending [list $figure]
set seen {}
while {[llength $pending]} {
    set pending [lassign $pending name]
    set name [string tolower $name]
    if {$name in $seen} continue
    lappend seen $name
    if {[dict exists $integrals $name]} {
        set window [dict get $integrals $name]
        if {$window ni $windows} {lappend windows $window}
    }
    if {[dict exists $derived $name]} {lappend pending {*}[dict get $derived $name]}
}
if {[llength $windows] != 1} {fail "$figure in $deck needs one integration window, found [llength $windows]"}
lassign [lindex $windows 0] from to
foreach rail {vdd vddc} {
    set supply($rail) [lindex $nodes [lsearch $top_ports [dict get $railmap $rail]]]
}
set saves [list "save v($supply(vdd)) v($supply(vddc))"]
set measures [list "meas tran group_volts_vdd find v($supply(vdd)) at=$from" \
    "meas tran group_volts_vddc find v($supply(vddc)) at=$from"]
foreach group $groups {
    set key [lindex $group 0]
    set terms {}
    foreach pair $used {
        lassign $pair owner rail
        if {$owner ne $key} continue
        set current "i(v.$instance.vgroup_${key}_$rail)"
        lappend saves "save $current"
        lappend measures "meas tran group_charge_${key}_$rail integ $current from=$from to=$to"
        lappend terms "group_charge_${key}_$rail * group_volts_[expr {$rail eq "vddc" ? "vddc" : "vdd"}]"
    }
    lappend measures "let group_${key}_pj = ([join $terms { + }]) * 1e12" \
        "echo \"group_${key}_pj = \$&group_${key}_pj\""
}
set output [list [lindex $deck_lines 0] \
    ".global [join [lmap pair $used {string cat group_[join $pair _]}]]"]
# the group measures go before the last .endc only
set last_endc -1
foreach index [lsearch -all -regexp -nocase $deck_lines {^\s*\.endc}] {set last_endc $index}
set tran 0
set endc 0
set index 0
foreach line [lrange $deck_lines 1 end] {
    incr index
    if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> path] && [dict exists $files $path]} {
        set line ".include $scratch/$path"
    }
    if {!$tran && [regexp -nocase {^\s*tran\s} $line]} {
        lappend output {*}$saves
        set tran 1
    }
    if {$index == $last_endc} {
        lappend output {*}$measures
        set endc 1
    }
    lappend output $line
}
if {!$tran || !$endc} {fail "$deck has no tran or no .endc"}

# scratch files
file delete -force $scratch
dict for {path lines} $files {write_text $scratch/$path [join $lines \n]}
write_text $scratch/$bench.sp [join $output \n]\n
set cell_text [join [lmap cell $cells {string cat \"$cell\"}] ", "]
set bench_text [regsub -line {^\s*deck\s*=.*$} [string trim $bench_block] "deck = \"$scratch/$bench.sp\""]
set scratch_config "$scratch/readpath_energy.toml"
write_text $scratch_config [join [list \
    "include = \"$limits\"" "" \
    {[library]} "cells = \[$cell_text\]" "schematic = \"$scratch/$schematic\"" "" \
    {[[bench]]} $bench_text "" $spice_block] \n]\n

# simulation
# signoff's summary line is cut short, so the figures come from the run's log.
set pipe [open [list | signoff sim $scratch_config $bench --corner $corner --samples 0 2>@1] r]
set printed [read $pipe]
catch {close $pipe}
write_text $scratch/sim.log $printed
if {![regexp -line "^$bench $corner: " $printed] || ![regexp {runs in (\S+)} $printed -> runs]} {
    fail "the run printed no figures, see $scratch/sim.log"
}
set log [read_text $runs/$bench/$corner/run.log]
write_text $scratch/run.log $log
if {[regexp -line {^Error.*$} $log message]} {fail "ngspice: $message"}
set figures {}
foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
    dict set figures $name $value
}
foreach name [concat $figure [lmap group $groups {string cat group_[lindex $group 0]_pj}]] {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        fail "the run gave no $name, see $scratch/run.log"
    }
}

# table
set total 0.0
set labels [concat [lmap group $groups {lindex $group 1}] [list "Testbench $figure, same run"]]
set width [tcl::mathfunc::max {*}[lmap label $labels {string length $label}]]
set table [list "Read energy by supply group, $bench testbench at $corner, $from to $to,\
    $now, revision $revision, $tree" ""]
lappend table [format "%-*s  %s" $width "Group" "Energy (pJ)"]
foreach group $groups {
    set energy [dict get $figures group_[lindex $group 0]_pj]
    set total [expr {$total + $energy}]
    lappend table [row $width [lindex $group 1] $energy]
}
set reference [dict get $figures $figure]
lappend table "" [row $width "Sum of the groups" $total] \
    [row $width "Testbench $figure, same run" $reference]
if {$reference > 0} {
    set difference [format "%10.2f%%" [expr {100.0 * ($total - $reference) / $reference}]]
    lappend table [format "%-*s  %s" $width "Difference" [string map {-0.00% " 0.00%"} $difference]]
}
puts [join $table \n]
if {$reference <= 0 || abs($total - $reference) > $tolerance * $reference} {
    fail [format "groups add up to %.3f pJ, the testbench to %.3f pJ" $total $reference]
}
write_text $scratch/groups.txt [join $table \n]\n
