package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts parallel.tcl]
source $script

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc devices {text} { lsearch -all -inline -regexp [split $text \n] {^X} }

test parallel-swapped {two fingers with drain and source swapped become one with m=2, mult=2 and the same total junctions} -body {
    lassign [parallel::merge [read_case fingers.spice]] text before after
    list $before $after [lsearch -all -inline -regexp [devices $text] {^X[01] }]
} -result {6 5 {{X0 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.145 ps=1.145 w=2 l=0.5 m=2 mult=2}}}

test parallel-apart {devices with another width or another net are kept} -body {
    set input [read_case fingers.spice]
    set kept [devices [lindex [parallel::merge $input] 0]]
    lmap line [lsearch -all -inline -regexp [devices $input] {^X[2-7] }] { expr {$line in $kept} }
} -result {1 1 1 1 1 1}

test parallel-others {every line other than a MOSFET is kept as it is and in place} -body {
    set input [read_case fingers.spice]
    set output [lindex [parallel::merge $input] 0]
    string equal [regsub -all -line {^X[01] .*\n} $input ""] [regsub -all -line {^X0 .*\n} $output ""]
} -result 1

test parallel-garbled {a device line that cannot be read stops the script} -body {
    set input [makeFile [string map {"ps=2.29 w=1 l=0.15" "ps 2.29 w=1 l=0.15"} [read_case fingers.spice]] garbled.spice]
    exec tclsh $script $input [file join [temporaryDirectory] garbled.out]
} -cleanup {
    removeFile garbled.spice
    removeFile garbled.out
} -returnCodes error -match glob -result {parallel: *garbled.spice: line 8: 'ps' follows the parameters: X4 *}

test parallel-missing {a missing input stops the script} -body {
    exec tclsh $script [file join [temporaryDirectory] absent.spice] [file join [temporaryDirectory] absent.out]
} -returnCodes error -match glob -result {parallel: *absent.spice: couldn't open *}

cleanupTests
