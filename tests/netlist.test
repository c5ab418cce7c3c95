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

test merge-flat {idle rows of a flat column fold onto the lowest, with drain and source in either order} -body {
    set column [merge_flat_rows [read_case flat_column.spice] merged {0}]
    list [dict get $column spare] [dict get $column count] [dict get $column ports] \
        [lrange [split [string trim [dict get $column text]] \n] 1 end]
} -result {1 3 {FG1 FG0 WS1 WS0 FN1 FN0 BL VSS} {{.subckt merged FG1 FG0 WS1 WS0 FN1 FN0 BL VSS} {X0 FN0 FG0 FN0 VSS fuse w=0.42 l=0.15} {X1 FN0 WS0 bl VSS cascode w=3.73 l=0.5} {X2 FN1 FG1 FN1 VSS fuse w=0.42 l=0.15 m=3} {X3 bl WS1 FN1 VSS cascode w=3.73 l=0.5 m=3} {X8 bl sel VSS VSS switch w=1 l=0.15} {C2 FG1 bl 3e-16} {C3 FN0 VSS 4e-16} {.ends merged}}}

test merge-flat-uneven {a row whose cell differs from the others fails the merge} -body {
    merge_flat_rows [string map {"X7 bl WS3 FN3 VSS cascode w=3.73" "X7 bl WS3 FN3 VSS cascode w=3.5"} [read_case flat_column.spice]] merged {0}
} -returnCodes error -result {X3: 2 devices merge onto the spare row's nets, not a multiple of 3}

test merge-flat-nothing {keeping every row of a flat column leaves nothing to merge} -body {
    merge_flat_rows [read_case flat_column.spice] merged {0 1 2 3}
} -returnCodes error -result {no rows outside '0 1 2 3' to merge}

cleanupTests
