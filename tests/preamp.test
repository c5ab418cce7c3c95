package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts bisect.tcl]

proc select_currents {} {
    global here root env
    set handle [open [file join $here cases range_select.sp]]
    set deck [string map [list @PDK_ROOT@ $env(PDK_ROOT) @ROOT@ $root] [read $handle]]
    close $handle
    set work [makeDirectory preamp]
    set path [file join $work range_select.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    return [bisect::read_figures [bisect::run_ngspice $path $path.log] {normal_ua verify_ua idle_ua}]
}

# the mirror gives one unit of its diode's current in the normal range and ten in verify
test range-select {RANGE low passes the normal output, RANGE high the verify output, CLE low neither} -body {
    set figures [select_currents]
    list [expr {abs([dict get $figures normal_ua] / 0.95 - 1) < 0.05}] \
        [expr {abs([dict get $figures verify_ua] / 9.5 - 1) < 0.05}] \
        [expr {abs([dict get $figures idle_ua]) < 0.01}]
} -result {1 1 1}

cleanupTests
