#!/usr/bin/env tclsh
# reads the pattern back at the typical corner and prints each word beside the one expected

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pattern.tcl]
cd $root

set out build/readback
if {[catch {exec signoff sim signoff/tapox.toml readback --corner tt --samples 0 --out $out >@ stdout 2>@ stderr} message]} {
    puts stderr "readback simulation failed: $message"
    exit 1
}
set logs [glob -nocomplain $out/spec/readback/tt/run.log]
if {[llength $logs] != 1} {
    puts stderr "no run log of the readback bench under $out"
    exit 1
}
set handle [open [lindex $logs 0]]
set text [read $handle]
close $handle

set values [dict create]
foreach line [split $text \n] {
    if {[regexp {^\s*(d\d+_\d)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
        dict set values $name $value
    }
}

set failures 0
set index 0
puts [format "%-4s %-7s %-5s %-8s %-8s %s" op range word read expected ""]
foreach op [pattern::readback_ops] {
    lassign $op kind word mode
    if {$kind eq "read"} {
        set word_read 0
        for {set bit 0} {$bit < $pattern::bits} {incr bit} {
            if {![dict exists $values d${index}_$bit]} {
                puts stderr "no sample d${index}_$bit in the run log"
                exit 1
            }
            if {[dict get $values d${index}_$bit] > 0.9} { set word_read [expr {$word_read | (1 << $bit)}] }
        }
        set expected [pattern::word_value $word $mode]
        set verdict [expr {$word_read == $expected ? "" : "MISMATCH"}]
        if {$verdict ne ""} { incr failures }
        puts [format "%-4d %-7s %-5d 0x%02x     0x%02x     %s" $index $mode $word $word_read $expected $verdict]
    } else {
        puts [format "%-4d program word %d with DIN = 0x%02x (inhibit only)" $index $word $mode]
    }
    incr index
}
puts "words read wrong: $failures"
exit [expr {$failures > 0}]
