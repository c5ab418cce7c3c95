package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts netlist.tcl]

set small {* three cells
.subckt col FG2 FG1 FG0 WS2 WS1 WS0 FN2 FN1 FN0
+ BL VSS
xcell0 FG0 WS0 BL FN0 VSS cell
xcell1 FG1 WS1 BL FN1 VSS cell
xcell2 FG2 WS2 BL FN2 VSS cell
rload BL VSS 1k
.ends col}

proc elements {text} {
    lmap line [split $text \n] { if {[regexp -nocase {^[a-z]} $line]} { set line } else continue }
}

proc read_column {} {
    set handle [open [file join $::here .. spice tapox_column.spice]]
    set text [read $handle]
    close $handle
    return $text
}

test merge-small {the rows outside keep become one instance of the lowest with m set to their count} -body {
    dict get [merge_rows $small merged {0}] text
} -result {* three cells
.subckt merged FG1 FG0 WS1 WS0 FN1 FN0 BL VSS
xcell0 FG0 WS0 BL FN0 VSS cell
xcell1 FG1 WS1 BL FN1 VSS cell m=2
rload BL VSS 1k
.ends merged}

test merge-column {the column keeps rows 0 and 1 and merges the other fourteen into row 2} -body {
    set text [read_column]
    regexp {\.subckt\s+\S+\s+([^\n]*(\n\+[^\n]*)*)} $text -> ports
    set column [merge_rows $text trip_column {0 1}]
    list [dict get $column spare] [dict get $column count] \
        [expr {[llength [string map {+ ""} $ports]] - [llength [dict get $column ports]]}] \
        [lsearch -all -inline -regexp [split [dict get $column text] \n] {^xcell}]
} -result {2 14 39 {{xcell0 FG0 WS0 BL FN0 VSS tapox_bitcell} {xcell1 FG1 WS1 BL FN1 VSS tapox_bitcell} {xcell2 FG2 WS2 BL FN2 VSS tapox_bitcell m=14}}}

test merge-column-rest {every element of the column other than its cells is kept as it is} -body {
    set text [read_column]
    set kept [elements [dict get [merge_rows $text trip_column {0 1}] text]]
    set others [lsearch -all -inline -not [elements $text] xcell*]
    list [expr {[llength $others] > 0}] [lmap line $others { if {$line in $kept} continue else { set line } }]
} -result {1 {}}

test merge-nothing {keeping every row leaves nothing to merge} -body {
    merge_rows $small merged {0 1 2}
} -returnCodes error -result {no rows outside '0 1 2' to merge}

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test wiring-onto-schematic {extracted capacitors land on the schematic's nets, the idle rows' on the spare row, and those on one pair are summed} -body {
    wiring_capacitors [read_case flat_column.spice] {FG2 FG1 FG0 WS2 WS1 WS0 FN2 FN1 FN0 BL SN VSS} {2 3} 2
} -result {{{cwire1 fg1 fg2 1e-16} {cwire2 bl fg2 3e-16} {cwire3 fn0 vss 4e-16} {cwire4 bl vss 5e-16} {cwire5 bl sn 9e-16}} 1.5e-15}

test wiring-nothing-known {an extraction whose nets the schematic lacks gives no capacitor} -body {
    lindex [wiring_capacitors [read_case flat_column.spice] {A B} {} 0] 0
} -result {}

cleanupTests
