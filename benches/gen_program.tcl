#!/usr/bin/env tclsh
# writes benches/program.sp from the column and leaf netlists: tclsh benches/gen_program.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]

set words 16
set bits 8
set clock 4e-9
set first_edge 40e-9
set vpp_edge 10e-9
set pulse_cycles 25
set pulsed_word 9
set pulsed_bits {0}
set pulsed_bit [lindex $pulsed_bits 0]
set probed_columns {0 1 2 3}
set breakdown_time 0.1e-9
set bitline_blocks {tapox_clamp tapox_precharge tapox_refbranch tapox_preamp tapox_latch tapox_prog}

proc ns {seconds} { return [format %.6g [expr {$seconds * 1e9}]]n }

proc edge_time {edge} {
    global first_edge clock
    return [expr {$first_edge + $edge * $clock}]
}

# netlist lines with continuations joined and comments dropped
proc read_lines {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { error "$path: continuation without a line" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# dict of ports and instances, each instance {name nets master}
proc read_subckt {path name} {
    set ports {}
    set instances {}
    set inside 0
    foreach line [read_lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt" && [lindex $fields 1] eq $name} {
            set inside 1
            set ports [lrange $fields 2 end]
        } elseif {$inside && $keyword eq ".ends"} {
            return [dict create ports $ports instances $instances]
        } elseif {$inside && [string match x* $keyword]} {
            set nets {}
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} break
                lappend nets $field
            }
            lappend instances [list [lindex $fields 0] [lrange $nets 0 end-1] [lindex $nets end]]
        }
    }
    error "$path: no complete .subckt $name"
}

proc thin_oxide {master} {
    return [regexp {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$} $master]
}

# column port to bench net
proc column_net {port column} {
    if {[regexp {^(FG|WS)([0-9]+)$} $port -> kind word]} { return [string tolower $kind]$word }
    if {[regexp {^FN([0-9]+)$} $port -> word]} { return fn${word}_$column }
    switch -- $port {
        VSS { return 0 }
        PD - INHB - DOUT { return [string tolower $port]$column }
        VRL - VCLN - VMID - RANGE - PRE - CLE - STB - VDD { return [string tolower $port] }
        SETTLE { return 0 }
    }
    error "tapox_column port $port has no bench net"
}

# leaf net to flat ngspice node
proc flat_node {net leaf_ports instance_nets column_ports column_nets column instance} {
    set index [lsearch -exact $leaf_ports $net]
    if {$index < 0} { return [string tolower "xcolumn$column.$instance.$net"] }
    set column_side [lindex $instance_nets $index]
    set index [lsearch -exact $column_ports $column_side]
    if {$index < 0} { return [string tolower "xcolumn$column.$column_side"] }
    return [lindex $column_nets $index]
}

proc difference {first second} {
    if {$second eq "0"} { return "abs(v($first))" }
    if {$first eq "0"} { return "abs(v($second))" }
    return "abs(v($first)-v($second))"
}

# logic pin through 100 Ohm, changes as {edge level}
proc logic_pin {name initial changes} {
    set level $initial
    set points [list 0 [expr {$level ? "{vdd}" : "0"}]]
    foreach change $changes {
        lassign $change edge next
        if {$next == $level} continue
        set at [edge_time $edge]
        lappend points [ns $at] [expr {$level ? "{vdd}" : "0"}] [ns [expr {$at + 1e-10}]] [expr {$next ? "{vdd}" : "0"}]
        set level $next
    }
    return "v$name ${name}_src 0 pwl([join $points])\nr$name ${name}_src $name 100"
}

# terminal pairs of thin-oxide devices, each node pair once
set column [read_subckt [file join $root spice tapox_column.spice] tapox_column]
set column_ports [dict get $column ports]
set leaves {}
foreach block $bitline_blocks {
    dict set leaves $block [read_subckt [file join $root build spice $block.spice] $block]
}

set pairs {}
set seen {}
set probed_nodes {}
foreach probed $probed_columns {
    set column_nets {}
    foreach port $column_ports { lappend column_nets [column_net $port $probed] }
    set found {}
    foreach instance [dict get $column instances] {
        lassign $instance instance_name instance_nets master
        if {$master eq "tapox_bitcell"} continue
        if {![dict exists $leaves $master]} { error "tapox_column instance $instance_name of $master is not a known bitline-side block" }
        lappend found $master
        set leaf [dict get $leaves $master]
        set block [string range [string tolower $instance_name] 1 end]
        foreach device [dict get $leaf instances] {
            lassign $device device_name device_nets model
            if {![thin_oxide $model]} continue
            if {[llength $device_nets] != 4} { error "$master $device_name: expected four terminals" }
            set nodes {}
            foreach net $device_nets {
                lappend nodes [flat_node $net [dict get $leaf ports] $instance_nets $column_ports $column_nets $probed $instance_name]
            }
            set device_label [string tolower [string range $device_name 1 end]]
            foreach {first second} {0 1 0 2 0 3 1 2 1 3 2 3} {
                set a [lindex $nodes $first]
                set b [lindex $nodes $second]
                if {$a eq $b} continue
                set key [lsort [list $a $b]]
                if {[dict exists $seen $key]} continue
                set label c${probed}_${block}_${device_label}_[string index dgsb $first][string index dgsb $second]
                dict set seen $key $label
                lappend pairs [list $label $a $b]
                foreach node [list $a $b] { if {$node ne "0"} { lappend probed_nodes $node } }
            }
        }
    }
    foreach block $bitline_blocks {
        if {[lsearch -exact $found $block] < 0} { error "tapox_column holds no $block" }
    }
}

# schedule as the sequencer orders it, one bit after the other, with VPP back at VDD before the
# last pull-down turns off. The bench's pulse is shorter than the RTL's.
set release_edges {}
set edge 2
foreach bit $pulsed_bits {
    lappend release_edges $edge
    incr edge [expr {$pulse_cycles + 2}]
}
set end_edge $edge
set pulse_start [edge_time 4]
set pulse_end [expr {[edge_time [expr {[lindex $release_edges end] + 1 + $pulse_cycles}]] - 2e-9}]
set stop [edge_time [expr {$end_edge + 6}]]
set first_pulse_end [edge_time [expr {[lindex $release_edges 0] + 1 + $pulse_cycles}]]
set first_plateau_end [expr {min($first_pulse_end, $pulse_end - $vpp_edge)}]
set breakdown [expr {($pulse_start + $vpp_edge + $first_plateau_end) / 2}]
set plateau_from [ns [expr {$breakdown + 20e-9}]]
set plateau_to [ns [expr {$first_plateau_end - 2e-9}]]
set pulse_expected [expr {$pulse_end - $pulse_start - $vpp_edge}]

set lines [list "tapox program pulse with the cell breaking in mid-pulse, stress on the bitline side" \
    "* generated by benches/gen_program.tcl, do not edit" \
    ".include ../spice/tapox_column.spice" ""]

# the supply is held at its limit at the macro's pins, where any rise of a node over it shows
lappend lines "* supplies and bench pins" \
    "vsupply vdd 0 {vdd}" \
    "vread vread_src 0 0.1" "rread vread_src vread 10k" \
    "vpp vpp_src 0 pwl(0 {vdd} [ns $pulse_start] {vdd} [ns [expr {$pulse_start + $vpp_edge}]] {vpp}\
 [ns [expr {$pulse_end - $vpp_edge}]] {vpp} [ns $pulse_end] {vdd})" \
    "rpp vpp_src vpp 1k" \
    "ven en_src 0 {vdd}" "ren en_src en 100"

# every bitline inhibited, then each pulsed one released and pulled down in turn
for {set word 0} {$word < $words} {incr word} {
    set changes [expr {$word == $pulsed_word ? [list {0 1} [list $end_edge 0]] : {}}]
    lappend lines [logic_pin sel$word 0 $changes]
}
# PRE follows FGP, so the clamp drains are driven while programming
set program_window [list {1 1} [list $end_edge 0]]
lappend lines [logic_pin pgm 0 $program_window] [logic_pin pre 0 $program_window]
foreach name {cle stb range} { lappend lines [logic_pin $name 0 {}] }
for {set bit 0} {$bit < $bits} {incr bit} {
    set pd {{0 0}}
    set inhb {{1 0}}
    set index [lsearch -exact $pulsed_bits $bit]
    if {$index >= 0} {
        set release [lindex $release_edges $index]
        lappend inhb [list $release 1]
        if {$index + 1 < [llength $pulsed_bits]} { lappend inhb [list [lindex $release_edges $index+1] 0] }
        lappend pd [list [expr {$release + 1}] 1] [list [expr {$release + 1 + $pulse_cycles}] 0]
    }
    lappend inhb [list $end_edge 1]
    lappend pd [list [expr {$end_edge + 1}] 1]
    lappend lines [logic_pin pd$bit 1 $pd] [logic_pin inhb$bit 1 $inhb]
}

lappend lines "" "* bias and read level" \
    "xbias vcln vmid ibias vrl en vdd 0 tapox_bias" \
    "xrlbuf vread vrl ibias en vdd 0 tapox_rlbuf" "" "* word drivers"
for {set word 0} {$word < $words} {incr word} {
    lappend lines "xfgdrv$word fg$word sel$word pgm vrl vpp vdd 0 tapox_fgdrv" \
        "xwsdrv$word ws$word sel$word vdd 0 tapox_wsdrv"
}
lappend lines "" "* columns"
for {set bit 0} {$bit < $bits} {incr bit} {
    set nets {}
    foreach port $column_ports { lappend nets [column_net $port $bit] }
    lappend lines [wrap "xcolumn$bit" [concat $nets tapox_column]] "cdout$bit dout$bit 0 20f"
}

lappend lines "" "* estimated wire loads, as in the macro"
for {set word 0} {$word < $words} {incr word} { lappend lines "cwfg$word fg$word 0 20f" "cwws$word ws$word 0 20f" }
foreach net {pre cle stb range pgm vrl vcln vmid} { lappend lines "cw$net $net 0 30f" }

# the pulsed cell is virgin and breaks in mid-pulse; its row holds a 2 kOhm and a 50 kOhm cell
# in the inhibited columns, and its own column a 2 kOhm cell on another row
set programmed [dict create ${pulsed_word}_1 2e3 ${pulsed_word}_2 50e3 3_$pulsed_bit 2e3]
lappend lines "" "* breakdown model" \
    "vbreak broken 0 pwl(0 0 [ns $breakdown] 0 [ns [expr {$breakdown + $breakdown_time}]] 1)"
for {set word 0} {$word < $words} {incr word} {
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {$word == $pulsed_word && $bit == $pulsed_bit} {
            lappend lines "bcell${word}_$bit fg$word fn${word}_$bit i=v(fg$word,fn${word}_$bit) * (1e-7 + (5e-4 - 1e-7) * v(broken))"
        } elseif {[dict exists $programmed ${word}_$bit]} {
            lappend lines "rcell${word}_$bit fn${word}_$bit fg$word [dict get $programmed ${word}_$bit]"
        } else {
            lappend lines "rcell${word}_$bit fn${word}_$bit fg$word 10e6"
        }
    }
}

lappend lines "" ".options klu" ".tran 0.1n [ns $stop]"

# .meas results and par() vectors are out of reach under a save list, so every figure is taken in .control
set probed_nodes [lsort -unique $probed_nodes]
set save_items {}
foreach node [lsort -unique [concat vdd vpp fg$pulsed_word fn${pulsed_word}_$pulsed_bit $probed_nodes]] { lappend save_items v($node) }
lappend lines "" ".control" "set num_threads=1" "save [join $save_items]" "run" "" \
    "* pulse window" \
    "let pulse_level = v(vdd)\[0\] + 0.1" \
    "meas tran pulse_rise when v(vpp)=\$&pulse_level rise=1" \
    "meas tran pulse_fall when v(vpp)=\$&pulse_level fall=1" \
    "let pulse_ns = (pulse_fall - pulse_rise) * 1e9" \
    "echo \"pulse_ns = \$&pulse_ns\"" \
    "" "* cell under the pulse" \
    "let cell_current = (v(fg$pulsed_word) - v(fn${pulsed_word}_$pulsed_bit)) / 2e3 * 1e3" \
    "meas tran pulse_current_min_ma min cell_current from=$plateau_from to=$plateau_to" \
    "meas tran pulse_current_max_ma max cell_current from=$plateau_from to=$plateau_to" \
    "meas tran fg_pulse_min_v min v(fg$pulsed_word) from=$plateau_from to=$plateau_to" \
    "meas tran vpp_pulse_min_v min v(vpp) from=$plateau_from to=$plateau_to" \
    "" "* terminal pairs of thin-oxide devices" \
    "let window = v(vpp) gt pulse_level" "let pairs = vector([llength $pairs])"
set index 0
set labels {}
foreach pair $pairs {
    lassign $pair label a b
    lappend lines "let pairs\[$index\] = vecmax([difference $a $b] * window)"
    lappend labels $label
    incr index
}
lappend lines "" "set labels = ( [join $labels] )" \
    "let thin_stress_v = vecmax(pairs)" \
    "let index = 0" \
    "foreach label \$labels" \
    "  if pairs\[index\] eq vecmax(pairs)" \
    "    echo \"thin stress set by \$label\"" \
    "  end" \
    "  let index = index + 1" \
    "end" \
    "if pulse_ns < [format %.6g [expr {$pulse_expected * 1e9 * 0.9}]]" \
    "  echo \"pulse window too short\"" \
    "  let thin_stress_v = 99" \
    "end" \
    "echo \"thin_stress_v = \$&thin_stress_v\"" \
    "* quit ends the batch run here, which would otherwise simulate the .tran card a second time" "quit" ".endc" ".end"

set handle [open [file join $root benches program.sp] w]
puts $handle [join $lines \n]
close $handle
