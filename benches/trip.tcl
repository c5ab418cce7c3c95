#!/usr/bin/env tclsh
# trip resistance of the test row in all eight columns, both ranges, after each read history

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bisect.tcl]
source [file join $root scripts history.tcl]
source [file join $root scripts netlist.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} { error "$name is not set: run this bench through signoff" }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# read sequence of the macro
set clock 4e-9
set precharge_cycles 3
set sense_cycles 3
set read_cycles 9
set first_edge 4e-9

# The read benches cap the time step at 0.1 ns. Here 0.5 ns makes a read 2.5 times cheaper and
# gave the same brackets at tt, but for one decision within 1 % of its trip.
set time_step 0.5e-9

# search
set steps 5
set windows {normal {50e3 500e3} verify {5e3 50e3}}
set limits {normal {80 300} verify {8 30}}
set cell_ohms {2k 2e3 virgin 10e6}
set history_words {{2k virgin 2k virgin 2k virgin 2k virgin}}

# A decision within a few percent of the trip can follow the values read two reads earlier and
# the 0.5 ns step: at tt sample 2 a cell 2 % under its trip read programmed in the search and
# unprogrammed when read again. Each end of the final bracket is therefore read again 5 %
# outside it, which still fails a search that settled on the wrong side of a history effect.
set end_margin 0.05

# array
set bits 8
set rows {test 0 history 1}

if {$read_cycles < $precharge_cycles + $sense_cycles + 2} {
    error "a read of $read_cycles cycles leaves no bitline reset after the strobe"
}
set read_time [expr {$read_cycles * $clock}]

# The range-change searches run at the corners; a mismatch sample, which judges every column
# against the same window, runs the same-range searches only, to keep the 20 seeds in CI's time.
set handle [open $env(SIGNOFF_HEADER)]
set mismatch_sample [regexp {MC_MM_SWITCH=1} [read $handle]]
close $handle
set plan [history::plan $steps $bits $history_words [expr {!$mismatch_sample}]]
history::check $plan

# The verify trip current is taken where the low end of each verify bracket is read again, the
# 2 kOhm current from a last read of a word of 2 kOhm cells.
lappend plan [dict create row history range verify cells [lrepeat $bits {fixed 2k}] ratio 1]

proc e0 {index} { return [expr {$::first_edge + $index * $::read_time}] }
proc strobe {index} { return [expr {[e0 $index] + ($::precharge_cycles + $::sense_cycles) * $::clock}] }
proc release {index} { return [expr {[strobe $index] + $::clock}] }
proc sample {index} { return [expr {[release $index] + 2e-9}] }

proc spread {values} {
    return [expr {100 * (double([tcl::mathfunc::max {*}$values]) / [tcl::mathfunc::min {*}$values] - 1)}]
}

# deck

proc merge {edges} {
    set merged {}
    foreach {start stop} $edges {
        if {[llength $merged] && $start <= [lindex $merged end]} {
            lset merged end $stop
        } else {
            lappend merged $start $stop
        }
    }
    return $merged
}

proc pwl {name node edges {inverted 0}} {
    set low [expr {$inverted ? "{vdd}" : "0"}]
    set high [expr {$inverted ? "0" : "{vdd}"}]
    set points "0 $low"
    foreach {start stop} [merge $edges] {
        append points [format " %.6g %s %.6g %s %.6g %s %.6g %s" $start $low [expr {$start + 1e-10}] $high \
            $stop $high [expr {$stop + 1e-10}] $low]
    }
    return "v$name ${node}_src 0 pwl($points)\nr$name ${node}_src $node 100"
}

proc edges {kind {row ""}} {
    set found {}
    set index 0
    foreach read $::plan {
        set start [e0 $index]
        set precharge_end [expr {$start + $::precharge_cycles * $::clock}]
        switch -- $kind {
            word { if {[dict get $read row] eq $row} { lappend found $start [release $index] } }
            pre { lappend found $start $precharge_end }
            cle { lappend found $precharge_end [release $index] }
            stb { lappend found [strobe $index] [release $index] }
            range { if {[dict get $read range] eq "verify"} { lappend found $start [expr {$start + $::read_time}] } }
            read { lappend found $start [release $index] }
        }
        incr index
    }
    return $found
}

# A schematic column brings its blocks' subcircuits a second time, and ngspice then misreads the
# instances of the merged column, so every repeated definition is dropped. For the mismatch
# contribution of one block at a time, TAPOX_MISMATCH_BLOCKS names the cells that keep their
# mismatch; every other cell's subcircuit turns the kit's mismatch switch off locally.
proc cells_netlist {} {
    global env
    set handle [open $env(SIGNOFF_NETLIST)]
    set text [read $handle]
    close $handle
    set blocks [expr {[info exists env(TAPOX_MISMATCH_BLOCKS)] ? $env(TAPOX_MISMATCH_BLOCKS) : ""}]
    set seen {}
    set kept 0
    set pending 0
    set repeated 0
    set lines {}
    foreach line [split $text \n] {
        if {$repeated} {
            if {[regexp -nocase {^\.ends} $line]} { set repeated 0 }
            continue
        }
        if {$pending && [string index $line 0] ne "+"} {
            lappend lines ".param MC_MM_SWITCH=0"
            set pending 0
        }
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            if {[string tolower $cell] in $seen} {
                set repeated 1
                continue
            }
            lappend seen [string tolower $cell]
            if {[llength $blocks]} {
                if {$cell in $blocks} { incr kept } else { set pending 1 }
            }
        }
        lappend lines $line
    }
    if {$kept != [llength $blocks]} { error "TAPOX_MISMATCH_BLOCKS names a cell that the netlist lacks: $blocks" }
    set path [file join $::work cells_used.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

proc write_deck {path} {
    global env bits rows column

    set lines [list "trip search" ".include $env(SIGNOFF_HEADER)" ".include [cells_netlist]" \
        ".include [file join $::work trip_column.spice]" "" ".options klu"]

    lappend lines "* supplies and bench pins" \
        "vsupply vdd_src 0 {vdd}" "rsupply vdd_src vdd 0.5" \
        "vread vread_src 0 0.1" "rread vread_src vread 10k" \
        "vpp vpp_src 0 {vdd}" "rpp vpp_src vpp 1k" \
        "ven en_src 0 {vdd}" "ren en_src en 100" \
        "vfgp fgp 0 0" "vinhb inhb 0 {vdd}"

    lappend lines "" "* controls" [pwl pre pre [edges pre]] [pwl cle cle [edges cle]] \
        [pwl stb stb [edges stb]] [pwl range range [edges range]] [pwl pd pd [edges read] 1]
    dict for {role row} $rows { lappend lines [pwl wl$row wl$row [edges word $role]] }
    lappend lines "vwl[dict get $column spare] wl[dict get $column spare] 0 0"

    # The idle rows are one driver and one cell a column with m set to their count, so the read
    # level, the bitlines and every select and fuse-gate line keep the load of the macro.
    lappend lines "" "* bias, read level, word drivers" \
        "xbias vcln vmid ibias vrl en vdd 0 tapox_bias" \
        "xrlbuf vread vrl ibias en vdd 0 tapox_rlbuf"
    set count [dict get $column count]
    foreach row [concat [dict values $rows] [dict get $column spare]] {
        set copies [expr {$row == [dict get $column spare] ? $count : 1}]
        set multiplier [expr {$copies > 1 ? " m=$copies" : ""}]
        lappend lines "xfgdrv$row fg$row wl$row fgp vrl vpp vdd 0 tapox_fgdrv$multiplier" \
            "xwsdrv$row ws$row wl$row vdd 0 tapox_wsdrv$multiplier" \
            [format "cwfg$row fg$row 0 %gf" [expr {20 * $copies}]] [format "cwws$row ws$row 0 %gf" [expr {20 * $copies}]]
    }
    foreach net {pre cle stb range fgp vrl vcln vmid} { lappend lines "cw$net $net 0 30f" }

    lappend lines "" "* columns"
    for {set bit 0} {$bit < $bits} {incr bit} {
        set nets {}
        foreach port [dict get $column ports] {
            switch -regexp -matchvar match -- $port {
                {^FG(\d+)$} { lappend nets fg[lindex $match 1] }
                {^WS(\d+)$} { lappend nets ws[lindex $match 1] }
                {^FN(\d+)$} { lappend nets fn[lindex $match 1]_$bit }
                {^DOUT$} { lappend nets dout$bit }
                {^(SETTLE|VSS)$} { lappend nets 0 }
                {^(VRL|VCLN|VMID|RANGE|PRE|CLE|STB|PD|INHB|VDD)$} { lappend nets [string tolower $port] }
                default { error "column port $port has no net in the trip deck" }
            }
        }
        lappend lines [wrap "xcolumn$bit" [concat $nets trip_column]] "cdout$bit dout$bit 0 20f"
    }

    lappend lines "" "* breakdown model: test and history rows set before each read, the idle rows virgin"
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict for {role row} $rows { lappend lines "rcell${row}_$bit fn${row}_$bit fg$row 10e6" }
        set row [dict get $column spare]
        lappend lines [format "rcell${row}_$bit fn${row}_$bit fg$row %g" [expr {10e6 / $count}]]
    }
    lappend lines ".end"

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# one ngspice session, paused after each read so the cells can change

set counter 0
proc send {commands} {
    global ngspice counter
    incr counter
    set marker "command block $counter done"
    foreach command $commands { puts $ngspice $command }
    puts $ngspice "echo $bisect::done_marker"
    puts $ngspice "echo $marker"
    flush $ngspice
    set text ""
    while {1} {
        if {[gets $ngspice line] < 0} { error "ngspice ended before '$marker'; output so far:\n$text" }
        puts $::log $line
        if {[string match "*$marker*" $line]} break
        if {[regexp {^\s*(Error|error):} $line]} { error "ngspice: $line" }
        append text $line \n
    }
    return $text
}

proc run_to {time} {
    set start [expr {$::started ? "resume" : [format "tran %g %.6g" $::time_step $::stop_time]}]
    send [list "delete all" [format "stop when time > %.6g" $time] $start]
    set ::started 1
}

proc last_of {vector} { return "${vector}\[length($vector)-1\]" }

proc last_values {names expressions} {
    set commands {}
    foreach name $names expression $expressions {
        lappend commands "let $name = $expression" "print $name"
    }
    return [bisect::read_figures [send $commands] $names]
}

proc cell_voltages {row} {
    set names {}
    set expressions {}
    for {set bit 0} {$bit < $::bits} {incr bit} {
        lappend names v$bit
        lappend expressions "([last_of v(fn${row}_$bit)]-[last_of v(fg$row)])"
    }
    return [last_values $names $expressions]
}

proc cell_value {cell} {
    lassign $cell key action
    if {$key eq "fixed"} { return [dict get $::cell_ohms $action] }
    set state [dict get $::states $key]
    switch -- $action {
        warmup - step { return [bisect::probe $state] }
        low { return [lindex [bisect::ends $state $::end_margin] 0] }
        high { return [lindex [bisect::ends $state $::end_margin] 1] }
    }
}

proc set_cells {read} {
    set row [dict get $::rows [dict get $read row]]
    set commands {}
    set values {}
    set bit 0
    foreach cell [dict get $read cells] {
        set value [cell_value $cell]
        set name rcell${row}_$bit
        if {![dict exists $::applied $name] || [dict get $::applied $name] != $value} {
            lappend commands [format "alter $name = %.6g" $value]
            dict set ::applied $name $value
        }
        lappend values $value
        incr bit
    }
    if {[llength $commands]} { send $commands }
    return $values
}

# The search runs the schematic column, whose leaf blocks keep the CPU time of a seed near 2 min
# (the flat extracted column took 2.3 times as long). When signoff gives the extracted column,
# its wiring capacitors are laid onto the schematic's nets.
set handle [open [file join $root spice tapox_column.spice]]
set column [merge_rows [read $handle] trip_column [dict values $rows]]
close $handle

set handle [open $env(SIGNOFF_NETLIST)]
set netlist_lines [split [read $handle] \n]
close $handle
set start [lsearch -regexp -nocase $netlist_lines {^\.subckt\s+tapox_column\s}]
set stop [lsearch -start [expr {max($start, 0)}] -regexp -nocase $netlist_lines {^\.ends}]
if {$start < 0 || $stop < 0} { error "the cells netlist holds no tapox_column: list it in the trip bench's cells" }
set extracted [join [lrange $netlist_lines $start $stop] \n]
set wiring_note "schematic column, no wiring"
if {![regexp -nocase {\nxcell\d+\s} $extracted]} {
    set nets [dict get $column ports]
    foreach line [split [dict get $column text] \n] {
        if {[regexp -nocase {^[xc]\S*\s} $line]} {
            foreach token [lrange $line 1 end-1] { if {![string match *=* $token]} { lappend nets $token } }
        }
    }
    set idle {}
    for {set row 0} {$row < [dict get $column count] + [llength [dict values $rows]]} {incr row} {
        if {$row ni [dict values $rows]} { lappend idle $row }
    }
    lassign [wiring_capacitors $extracted [lsort -unique $nets] $idle [dict get $column spare]] wires dropped
    dict set column text [string map [list "\n.ends trip_column" "\n[join $wires \n]\n.ends trip_column"] [dict get $column text]]
    set wiring_note [format "extracted wiring: %d capacitors on the schematic's nets, %.1f fF inside blocks left out" \
        [llength $wires] [expr {$dropped * 1e15}]]
}
set handle [open [file join $work trip_column.spice] w]
puts $handle [dict get $column text]
close $handle

set deck [file join $work trip.sp]
write_deck $deck
set log [open [file join $work trip.log] w]
puts $log $wiring_note
set stop_time [expr {[e0 [llength $plan]] + 1e-9}]
set started 0
set applied [dict create]
set ngspice [open "|ngspice -p $deck 2>@1" r+]
send {"set num_threads=1"}

set saved {}
for {set bit 0} {$bit < $bits} {incr bit} { lappend saved v(dout$bit) }
foreach row [dict values $rows] {
    lappend saved v(fg$row)
    for {set bit 0} {$bit < $bits} {incr bit} { lappend saved v(fn${row}_$bit) }
}
send [list "save [join $saved]"]

set states [dict create]
foreach key [history::bisections $plan] {
    lassign $key name range
    dict set states $key [bisect::start {*}[dict get $windows $range]]
}

set readings [dict create]
set decisions [dict create]
set trip_current [dict create]
set strong_current {}
set index 0
foreach read $plan {
    set values [set_cells $read]
    set measure [expr {[dict get $read range] eq "verify" &&
        ([dict exists $read ratio] || [lindex [dict get $read cells] 0 1] eq "low")}]
    if {$measure} {
        # voltage across each cell just before the strobe, for the limit ratio
        run_to [expr {[strobe $index] - 0.2e-9}]
        set voltages [cell_voltages [dict get $rows [dict get $read row]]]
    }
    run_to [sample $index]

    set names {}
    set expressions {}
    for {set bit 0} {$bit < $bits} {incr bit} { lappend names d$bit; lappend expressions [last_of v(dout$bit)] }
    set levels [last_values $names $expressions]

    set bit 0
    foreach cell [dict get $read cells] value $values {
        lassign $cell key action
        set programmed [expr {[dict get $levels d$bit] > $vdd / 2}]
        switch -- $action {
            step {
                dict set states $key [bisect::update [dict get $states $key] $programmed]
                dict lappend decisions $key [format "%.4g:%d" [expr {$value / 1e3}] $programmed]
            }
            low - high { dict set readings $key $action $programmed }
        }
        if {$measure} {
            set current [expr {[dict get $voltages v$bit] / $value}]
            if {[dict exists $read ratio]} {
                lappend strong_current $current
            } elseif {![dict exists $trip_current $bit] || $current > [dict get $trip_current $bit]} {
                dict set trip_current $bit $current
            }
        }
        incr bit
    }
    incr index
}
puts $ngspice quit
flush $ngspice
catch {close $ngspice}

# confirmed results, by range, history and column

set results [dict create]
set failures {}
foreach key [lsort [dict keys $states]] {
    lassign $key name range bit
    set state [dict get $states $key]
    set low [dict get $readings $key low]
    set high [dict get $readings $key high]
    puts $log [format "%-6s %-25s bit %d: %s, bracket %.5g to %.5g kOhm read again %d and %d" $range $name $bit \
        [dict get $decisions $key] {*}[lmap end [bisect::bracket $state] {expr {$end / 1e3}}] $low $high]
    if {[catch {bisect::confirm $state $low $high $end_margin} ohms]} {
        lappend failures "$range range, $name, bit $bit: $ohms"
    } else {
        dict set results $range $name $bit [expr {$ohms / 1e3}]
    }
}
close $log
if {[llength $failures]} {
    puts stderr "trip search failed: a final bracket did not read programmed at its low end and\
        unprogrammed at its high end\n[join $failures \n]"
    exit 1
}

set by_column [dict create]
dict for {range histories} $results {
    set all {}
    dict for {name columns} $histories {
        dict for {bit kohm} $columns {
            puts [format "r_${range}_kohm = %.4g" $kohm]
            puts [format "r_${range}_${name}_bit${bit}_kohm = %.4g" $kohm]
            lappend all $kohm
            dict lappend by_column $range,$bit $kohm
        }
    }
    puts [format "r_${range}_worst_kohm = %.4g" [bisect::worst $all {*}[dict get $limits $range]]]
}

# Largest spread between the histories of one column, then the spread over all columns, which
# at a corner without mismatch is also the spread between the 2 kOhm and the virgin histories.
dict for {range histories} $results {
    set largest 0
    set all {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        set values [dict get $by_column $range,$bit]
        set largest [expr {max($largest, [spread $values])}]
        lappend all {*}$values
    }
    puts [format "r_${range}_history_spread_pct = %.3g" $largest]
    puts [format "r_${range}_spread_pct = %.3g" [spread $all]]
}

# 2 kOhm cell current over the largest current of a verify test cell read again below its bracket
set ratios {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend ratios [expr {[lindex $strong_current $bit] / [dict get $trip_current $bit]}]
}
puts [format "limit_ratio = %.4g" [tcl::mathfunc::min {*}$ratios]]
