#!/usr/bin/env tclsh
# trip resistance of one word row across the eight columns, both ranges

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bisect.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} { error "$name is not set: run this bench through signoff" }
}
set work $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set steps 8
set bits 8
set words 16
set clock 4e-9
set precharge_cycles 3
set sense_cycles 3
set read_time [expr {($precharge_cycles + $sense_cycles + 3) * $clock}]
set first_edge 4e-9
set windows {normal {40e3 800e3} verify {4e3 80e3}}
set test_word {normal 0 verify 1}
set strong_word 14

# a first read of the 2 kOhm row, so that every test read follows a read as in use;
# then each step reads the normal test row and the verify test row, and one last
# read of the 2 kOhm row in the verify range gives the current for the limit ratio
set reads [list [list $strong_word normal]]
for {set step 0} {$step < $steps} {incr step} { lappend reads [list 0 normal] [list 1 verify] }
lappend reads [list $strong_word verify]

proc e0 {index} { return [expr {$::first_edge + $index * $::read_time}] }
proc strobe {index} { return [expr {[e0 $index] + ($::precharge_cycles + $::sense_cycles) * $::clock}] }
proc sample {index} { return [expr {[strobe $index] + $::clock + 2e-9}] }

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

proc edges {kind {word ""}} {
    set found {}
    set index 0
    foreach entry $::reads {
        lassign $entry read_word range
        set start [e0 $index]
        set precharge_end [expr {$start + $::precharge_cycles * $::clock}]
        set strobe [strobe $index]
        set release [expr {$strobe + $::clock}]
        switch -- $kind {
            word { if {$read_word == $word} { lappend found $start $release } }
            pre { lappend found $start $precharge_end }
            cle { lappend found $precharge_end $release }
            stb { lappend found $strobe $release }
            range { if {$range eq "verify"} { lappend found $start [expr {$start + $::read_time}] } }
            read { lappend found $start $release }
        }
        incr index
    }
    return $found
}

proc write_deck {path} {
    global env root words bits
    set lines [list "trip search" ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice tapox_column.spice]" ""]
    lappend lines ".options klu" "* supplies and bench pins" \
        "vsupply vdd_src 0 {vdd}" "rsupply vdd_src vdd 0.5" \
        "vread vread_src 0 0.1" "rread vread_src vread 10k" \
        "vpp vpp_src 0 {vdd}" "rpp vpp_src vpp 1k" \
        "ven en_src 0 {vdd}" "ren en_src en 100" \
        "vfgp fgp 0 0" "vinhb inhb 0 {vdd}"
    lappend lines "" "* controls" [pwl pre pre [edges pre]] [pwl cle cle [edges cle]] \
        [pwl stb stb [edges stb]] [pwl range range [edges range]] [pwl pd pd [edges read] 1]
    for {set word 0} {$word < $words} {incr word} {
        set found [edges word $word]
        lappend lines [expr {[llength $found] ? [pwl wl$word wl$word $found] : "vwl$word wl$word 0 0"}]
    }
    lappend lines "" "* bias, read level, word drivers" \
        "xbias vcln vmid ibias vrl en vdd 0 tapox_bias" \
        "xrlbuf vread vrl ibias en vdd 0 tapox_rlbuf"
    for {set word 0} {$word < $words} {incr word} {
        lappend lines "xfgdrv$word fg$word wl$word fgp vrl vpp vdd 0 tapox_fgdrv" \
            "xwsdrv$word ws$word wl$word vdd 0 tapox_wsdrv" "cwfg$word fg$word 0 20f" "cwws$word ws$word 0 20f"
    }
    lappend lines "" "* columns"
    set fg {}
    set ws {}
    for {set word [expr {$words - 1}]} {$word >= 0} {incr word -1} { lappend fg fg$word; lappend ws ws$word }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set fn {}
        for {set word [expr {$words - 1}]} {$word >= 0} {incr word -1} { lappend fn fn${word}_$bit }
        lappend lines "xcolumn$bit [join $fg] [join $ws] [join $fn] vrl vcln vmid range pre cle stb 0 pd inhb dout$bit vdd 0 tapox_column" \
            "cdout$bit dout$bit 0 20f"
    }
    lappend lines "" "* breakdown model: test rows 0 and 1, 2 kOhm row 14, the rest virgin"
    for {set word 0} {$word < $words} {incr word} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend lines "rcell${word}_$bit fn${word}_$bit fg$word [expr {$word == $::strong_word ? 2e3 : 10e6}]"
        }
    }
    lappend lines ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# one ngspice session, paused at each sample so the resistors can change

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
    send [list "delete all" [format "stop when time > %.6g" $time] [expr {$::started ? "resume" : [format "tran 0.2n %.6g" $::stop_time]}]]
    set ::started 1
}

proc last_values {names expressions} {
    set commands {}
    foreach name $names expression $expressions {
        lappend commands "let $name = $expression" "print $name"
    }
    return [bisect::read_figures [send $commands] $names]
}

set deck [file join $work trip.sp]
write_deck $deck
set log [open [file join $work trip.log] w]
set stop_time [expr {[e0 [llength $reads]] + 1e-9}]
set started 0
set ngspice [open "|ngspice -p $deck 2>@1" r+]
send {"set num_threads=1"}

set saved {}
for {set bit 0} {$bit < $bits} {incr bit} { lappend saved v(dout$bit) }
foreach word [list 0 1 $strong_word] {
    lappend saved v(fg$word)
    for {set bit 0} {$bit < $bits} {incr bit} { lappend saved v(fn${word}_$bit) }
}
send [list "save [join $saved]"]

set states [dict create]
dict for {range window} $windows {
    for {set bit 0} {$bit < $bits} {incr bit} { dict set states $range,$bit [bisect::start {*}$window] }
}

proc apply_probes {} {
    set commands {}
    dict for {key state} $::states {
        lassign [split $key ,] range bit
        dict set ::applied $key [bisect::probe $state]
        lappend commands [format "alter rcell[dict get $::test_word $range]_$bit = %.6g" [bisect::probe $state]]
    }
    send $commands
}

proc last_of {vector} { return "${vector}\[length($vector)-1\]" }

proc cell_currents {word prefix} {
    global bits
    set names {}
    set expressions {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend names ${prefix}$bit
        lappend expressions "([last_of v(fn${word}_$bit)]-[last_of v(fg$word)])"
    }
    return [last_values $names $expressions]
}

apply_probes
set index 0
set test_current {}
foreach entry $reads {
    lassign $entry word range
    if {$index == [llength $reads] - 2 || $index == [llength $reads] - 1} {
        # strobe-time voltage across the cell, for the current ratio
        run_to [expr {[strobe $index] - 0.2e-9}]
        dict set test_current $word [cell_currents $word v]
    }
    run_to [sample $index]
    set names {}
    set expressions {}
    for {set bit 0} {$bit < $bits} {incr bit} { lappend names d$bit; lappend expressions [last_of v(dout$bit)] }
    set levels [last_values $names $expressions]
    if {$word == [dict get $test_word $range]} {
        for {set bit 0} {$bit < $bits} {incr bit} {
            dict set states $range,$bit [bisect::update [dict get $states $range,$bit] [expr {[dict get $levels d$bit] > $vdd / 2}]]
        }
        if {$range eq "verify" && $index < [llength $reads] - 2} { apply_probes }
    }
    incr index
}
puts $ngspice quit
flush $ngspice
catch {close $ngspice}
close $log

# every column, then the worst of each range
set found {normal {} verify {}}
dict for {key state} $states {
    lassign [split $key ,] range bit
    set kohm [expr {[bisect::result $state] / 1e3}]
    dict lappend found $range $kohm
    puts [format "r_${range}_kohm = %.4g" $kohm]
    puts [format "r_${range}_bit${bit}_kohm = %.4g" $kohm]
}
puts [format "r_normal_worst_kohm = %.4g" [bisect::worst [dict get $found normal] 80 300]]
puts [format "r_verify_worst_kohm = %.4g" [bisect::worst [dict get $found verify] 8 30]]

# 2 kOhm cell current over the current of the verify test cell at its last probe, which sits at the trip
set ratios {}
set verify_word [dict get $test_word verify]
for {set bit 0} {$bit < $bits} {incr bit} {
    set strong [expr {[dict get $test_current $strong_word v$bit] / 2e3}]
    set near_trip [expr {[dict get $test_current $verify_word v$bit] / [dict get $applied verify,$bit]}]
    lappend ratios [expr {$strong / $near_trip}]
}
puts [format "limit_ratio = %.4g" [tcl::mathfunc::min {*}$ratios]]
