#!/usr/bin/env tclsh
# usage: tclsh synth/verilog_to_spice.tcl ?-ports {NAME ...}? ?-cells FILE.spice? ?-liberty FILE.lib? NETLIST.v OUTPUT.spice
#
# -ports gives the order of the subcircuit ports by Verilog port name; it must
# name every port exactly once. Yosys does not keep the source order of ports.

package require Tcl 8.6

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
    exit 1
}

# arguments
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set cells_file $kit/spice/sky130_fd_sc_hd.spice
set liberty_file $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set port_order {}
set positional {}
for {set i 0} {$i < $argc} {incr i} {
    set argument [lindex $argv $i]
    switch -- $argument {
        -ports   { set port_order   [lindex $argv [incr i]] }
        -cells   { set cells_file   [lindex $argv [incr i]] }
        -liberty { set liberty_file [lindex $argv [incr i]] }
        default {
            if {[string match -* $argument]} { fail "unknown option $argument" }
            lappend positional $argument
        }
    }
}
if {[llength $positional] != 2} {
    fail "usage: verilog_to_spice.tcl ?-ports {NAME ...}? ?-cells FILE? ?-liberty FILE? NETLIST.v OUTPUT.spice"
}
lassign $positional verilog_file spice_file

proc read_text {path} {
    if {[catch {open $path r} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# kit cell ports, in the order of their .subckt lines
set text [string map {"\r" ""} [read_text $cells_file]]
regsub -all {\n\+} $text " " text
set name ""
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set subckt_pins($name) [regexp -all -inline {\S+} $pins]
        set transistors($name) 0
    } elseif {$name ne "" && [regexp {sky130_fd_pr__\S*[np]fet} $line]} {
        incr transistors($name)
    }
}
if {[array size subckt_pins] == 0} { fail "no .subckt found in $cells_file" }

# output pins from the Liberty, so that an unused output may stay unconnected
set cell ""
set pin ""
set channel [open $liberty_file r]
while {[gets $channel line] >= 0} {
    if {[regexp {^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> cell]} {
        set pin ""
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")\s]+)"?\s*\)} $line -> pin]} {
    } elseif {$pin ne "" && [regexp {^\s*direction\s*:\s*"?(\w+)"?} $line -> direction]} {
        set pin_direction($cell,$pin) $direction
    }
}
close $channel

# supplies
set supply_net {VPWR VDD VPB VDD VGND VSS VNB VSS}

# tokens
set text [read_text $verilog_file]
regsub -all {/\*.*?\*/} $text " " text
regsub -all {//[^\n]*} $text " " text
set token_pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+\s*'\s*[sS]?[bBhHoOdD]\s*[0-9a-fA-FxXzZ_?]+|[0-9]+|\(\*|\*\)|[()\[\]:;,.{}=]|\S}
set tokens [regexp -all -inline $token_pattern $text]
set position 0

proc peek {} {
    return [lindex $::tokens $::position]
}
proc next {} {
    if {$::position >= [llength $::tokens]} { fail "unexpected end of $::verilog_file" }
    set token [lindex $::tokens $::position]
    incr ::position
    return $token
}
proc expect {wanted} {
    set token [next]
    if {$token ne $wanted} {
        fail "expected '$wanted' but found '$token' (token $::position of $::verilog_file)"
    }
}
proc identifier {} {
    set token [next]
    if {[string index $token 0] eq "\\"} {
        return [string range $token 1 end]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
        fail "expected an identifier but found '$token' (token $::position of $::verilog_file)"
    }
    return $token
}
proc integer {} {
    set token [next]
    if {![string is digit -strict $token]} {
        fail "expected a number but found '$token' (token $::position of $::verilog_file)"
    }
    return [scan $token %d]
}
proc range {} {
    expect \[
    set msb [integer]
    expect :
    set lsb [integer]
    expect \]
    return [list $msb $lsb]
}

# net bits: a bus bit is NAME[n], a scalar is NAME
proc declare {name bounds} {
    if {[info exists ::net_width($name)]} {
        if {$::net_bounds($name) ne $bounds} { fail "net $name declared twice with different ranges" }
        return
    }
    set ::net_bounds($name) $bounds
    if {$bounds eq ""} {
        set ::net_width($name) 1
    } else {
        lassign $bounds msb lsb
        set ::net_width($name) [expr {abs($msb - $lsb) + 1}]
    }
}
proc bits_of {name {select ""}} {
    if {![info exists ::net_width($name)]} { fail "net $name is used but not declared" }
    set bounds $::net_bounds($name)
    if {$bounds eq ""} {
        if {$select ne ""} { fail "scalar net $name is indexed" }
        return [list $name]
    }
    lassign $bounds msb lsb
    if {$select eq ""} { set select $bounds }
    lassign $select high low
    set step [expr {$msb >= $lsb ? 1 : -1}]
    foreach index [list $high $low] {
        if {($index - $lsb) * $step < 0 || ($msb - $index) * $step < 0} {
            fail "index $index out of range of $name\[$msb:$lsb\]"
        }
    }
    if {($high - $low) * $step < 0} { fail "reversed part select of $name" }
    set bits {}
    for {set index $high} {1} {incr index [expr {-$step}]} {
        lappend bits "$name\[$index\]"
        if {$index == $low} break
    }
    return $bits
}

# a net expression as a list of bits, MSB first; constants as 0 and 1
proc expression {} {
    set token [peek]
    if {$token eq "\{"} {
        next
        set bits {}
        while 1 {
            lappend bits {*}[expression]
            set token [next]
            if {$token eq "\}"} break
            if {$token ne ","} { fail "expected ',' or '\}' in a concatenation, found '$token'" }
        }
        return $bits
    }
    if {[regexp {^([0-9]+)\s*'\s*[sS]?([bBhHoOdD])\s*([0-9a-fA-FxXzZ_?]+)$} $token -> size base digits]} {
        next
        set digits [string map {_ ""} $digits]
        if {[regexp {[xXzZ?]} $digits]} { fail "undefined constant $token" }
        switch -nocase -- $base {
            b { set value $digits }
            h { set value ""; foreach digit [split $digits ""] { append value [format %04b [scan $digit %x]] } }
            o { set value ""; foreach digit [split $digits ""] { append value [format %03b [scan $digit %o]] } }
            d { set value [format %b [scan $digits %lld]] }
        }
        set value [string range [string repeat 0 $size]$value end-[expr {$size - 1}] end]
        return [split $value ""]
    }
    set name [identifier]
    if {[peek] eq "\["} {
        next
        set high [integer]
        set low $high
        if {[peek] eq ":"} {
            next
            set low [integer]
        }
        expect \]
        return [bits_of $name [list $high $low]]
    }
    return [bits_of $name]
}

# merged nets
proc find {bit} {
    while {[info exists ::parent($bit)]} {
        set bit $::parent($bit)
    }
    return $bit
}
proc join_bits {a b} {
    set a [find $a]
    set b [find $b]
    if {$a ne $b} { set ::parent($a) $b }
}

# parse the one module
set ports {}
set direction_of [dict create]
set instances {}
set module ""
set ended 0
while {$position < [llength $tokens]} {
    set token [next]
    switch -- $token {
        module {
            if {$module ne ""} { fail "more than one module in $verilog_file" }
            set module [identifier]
            if {[peek] eq "#"} { fail "module $module has parameters" }
            if {[peek] eq "("} {
                next
                if {[peek] ne ")"} {
                    while 1 {
                        if {[peek] in {input output inout}} { fail "ANSI port declarations are not handled" }
                        lappend ports [identifier]
                        set token [next]
                        if {$token eq ")"} break
                        if {$token ne ","} { fail "bad port list of $module at '$token'" }
                    }
                } else {
                    next
                }
            }
            expect ";"
        }
        input - output - inout - wire {
            if {$module eq "" || $ended} { fail "'$token' outside a module" }
            if {$token eq "inout"} { fail "inout ports are not handled" }
            set bounds ""
            if {[peek] eq "\["} { set bounds [range] }
            while 1 {
                set name [identifier]
                declare $name $bounds
                if {$token ne "wire"} {
                    if {[dict exists $direction_of $name]} { fail "port $name declared twice" }
                    dict set direction_of $name $token
                }
                set separator [next]
                if {$separator eq ";"} break
                if {$separator ne ","} { fail "bad declaration of $name at '$separator'" }
            }
        }
        assign {
            if {$module eq "" || $ended} { fail "assign outside a module" }
            set left [expression]
            expect =
            set right [expression]
            expect ";"
            if {[llength $left] != [llength $right]} {
                fail "assign with [llength $left] bits on the left and [llength $right] on the right"
            }
            foreach a $left b $right {
                if {$a in {0 1}} { fail "assign to a constant" }
                join_bits $a $b
            }
        }
        endmodule {
            if {$module eq "" || $ended} { fail "endmodule without module" }
            set ended 1
        }
        default {
            if {$module eq "" || $ended} { fail "cannot parse '$token' outside a module" }
            if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
                fail "cannot parse '$token' (token $position of $verilog_file)"
            }
            set type $token
            if {![info exists subckt_pins($type)]} {
                fail "unknown cell or statement '$type [peek] ...'"
            }
            if {[peek] eq "#"} { fail "instance of $type has parameters" }
            set name [identifier]
            expect "("
            set connections [dict create]
            if {[peek] ne ")"} {
                while 1 {
                    if {[peek] ne "."} { fail "instance $name: only named connections are handled" }
                    next
                    set pin [identifier]
                    expect "("
                    if {[peek] eq ")"} {
                        set bits {}
                    } else {
                        set bits [expression]
                    }
                    expect ")"
                    if {[llength $bits] > 1} { fail "instance $name pin $pin has [llength $bits] bits" }
                    if {[dict exists $connections $pin]} { fail "instance $name connects $pin twice" }
                    dict set connections $pin $bits
                    set token [next]
                    if {$token eq ")"} break
                    if {$token ne ","} { fail "instance $name: bad connection list at '$token'" }
                }
            } else {
                next
            }
            expect ";"
            lappend instances [list $name $type $connections]
        }
    }
}
if {$module eq ""} { fail "no module in $verilog_file" }
if {!$ended} { fail "no endmodule in $verilog_file" }

# port order
foreach port $ports {
    if {![dict exists $direction_of $port]} { fail "port $port has no direction" }
}
if {$port_order ne ""} {
    if {[lsort $port_order] ne [lsort $ports] || [llength [lsort -unique $port_order]] != [llength $port_order]} {
        fail "-ports {$port_order} does not name the ports of $module exactly once: $ports"
    }
    set ports $port_order
}

# SPICE names: a port bit is NAME<n> without brackets, other nets keep their name
set names [dict create]
set owner [dict create]
proc spice_name {text} {
    regsub -all {[^A-Za-z0-9_]} $text _ text
    return $text
}
proc claim {name bit} {
    set key [string tolower $name]
    if {[dict exists $::owner $key] && [dict get $::owner $key] ne $bit} {
        fail "SPICE node name $name would be shared by [dict get $::owner $key] and $bit"
    }
    dict set ::owner $key $bit
}
claim VDD "supply VDD"
claim VSS "supply VSS"
claim 0 "ground"
set port_nodes {}
foreach port $ports {
    foreach bit [bits_of $port] {
        if {[regexp {^(.*)\[(-?[0-9]+)\]$} $bit -> base index]} {
            set node [spice_name $base$index]
        } else {
            set node [spice_name $bit]
        }
        set root [find $bit]
        if {[dict exists $names $root]} {
            fail "ports [dict get $names $root] and $node are the same net; buffer one of them"
        }
        claim $node $bit
        dict set names $root $node
        lappend port_nodes $node
    }
}

proc node_of {bit} {
    set root [find $bit]
    if {![dict exists $::names $root]} {
        if {$root in {0 1}} {
            set node [expr {$root ? "tie_high" : "tie_low"}]
        } else {
            set node [spice_name $root]
        }
        claim $node $root
        dict set ::names $root $node
    }
    if {$root in {0 1}} { set ::tie_used($root) 1 }
    return [dict get $::names $root]
}
if {[find 0] eq [find 1]} { fail "constant 0 and constant 1 are merged" }

# instance lines
set lines {}
set transistor_count 0
foreach instance $instances {
    lassign $instance name type connections
    set line [list X[spice_name $name]]
    foreach pin $subckt_pins($type) {
        if {[dict exists $supply_net $pin]} {
            if {[dict exists $connections $pin]} { fail "instance $name connects supply pin $pin" }
            lappend line [dict get $supply_net $pin]
            continue
        }
        if {[dict exists $connections $pin] && [llength [dict get $connections $pin]] == 1} {
            lappend line [node_of [lindex [dict get $connections $pin] 0]]
            dict unset connections $pin
            continue
        }
        if {[info exists pin_direction($type,$pin)] && $pin_direction($type,$pin) eq "output"} {
            set node [spice_name "${name}_${pin}_open"]
            claim $node "open pin"
            lappend line $node
            dict unset connections $pin
            continue
        }
        fail "instance $name ($type) leaves input pin $pin unconnected"
    }
    if {[dict size $connections] > 0} {
        fail "instance $name ($type) has no pin [join [dict keys $connections] {, }]"
    }
    lappend line $type
    lappend lines [join $line " "]
    incr transistor_count $transistors($type)
}

# tie cell for constants left in the netlist
if {[info exists tie_used(0)] || [info exists tie_used(1)]} {
    set type sky130_fd_sc_hd__conb_1
    if {![info exists subckt_pins($type)]} { fail "no $type for constants" }
    set line [list Xtie]
    foreach pin $subckt_pins($type) {
        switch -- $pin {
            HI { lappend line [node_of 1] }
            LO { lappend line [node_of 0] }
            default {
                if {![dict exists $supply_net $pin]} { fail "$type has an unexpected pin $pin" }
                lappend line [dict get $supply_net $pin]
            }
        }
    }
    lappend line $type
    lappend lines [join $line " "]
    incr transistor_count $transistors($type)
}

# every port bit must reach a cell
set used [dict create]
foreach line $lines {
    foreach node [lrange $line 1 end-1] { dict set used $node 1 }
}
foreach node $port_nodes {
    if {![dict exists $used $node]} { fail "port $node is connected to no cell" }
}

# write
proc wrap {words} {
    set out ""
    set line ""
    foreach word $words {
        if {$line ne "" && [string length "$line $word"] > 100} {
            append out $line \n
            set line "+"
        }
        set line [expr {$line eq "" ? $word : "$line $word"}]
    }
    return $out$line
}
file mkdir [file dirname $spice_file]
set temporary $spice_file.tmp
set channel [open $temporary w]
puts $channel "* generated by synth/verilog_to_spice.tcl from $verilog_file"
puts $channel "* [llength $lines] kit cells, $transistor_count transistors"
puts $channel [wrap [list .subckt $module {*}$port_nodes VDD VSS]]
foreach line $lines {
    puts $channel $line
}
puts $channel ".ends $module"
close $channel
file rename -force $temporary $spice_file
