package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts bisect.tcl]

proc read_case {name} {
    set handle [open [file join $::here cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

proc divider_threshold {steps} {
    set work [makeDirectory divider]
    set template [read_case divider.sp]
    set state [bisect::start 1e3 1e6]
    for {set step 0} {$step < $steps} {incr step} {
        set rb [bisect::probe $state]
        set deck [file join $work step$step.sp]
        set handle [open $deck w]
        puts $handle [string map [list ".param rb=1k" ".param rb=$rb"] $template]
        close $handle
        set figures [bisect::read_figures [bisect::run_ngspice $deck $deck.log] {vout}]
        set state [bisect::update $state [expr {[dict get $figures vout] < 0.9}]]
    }
    return [bisect::result $state]
}

test divider-threshold {fourteen steps find the divider's 10 kOhm threshold} -body {
    set found [divider_threshold 14]
    expr {abs($found / 1e4 - 1) < 1e-3}
} -result 1

test divider-direction {a swapped decision walks to a bound, far from the threshold} -body {
    set state [bisect::start 1e3 1e6]
    for {set step 0} {$step < 14} {incr step} {
        set state [bisect::update $state [expr {[bisect::probe $state] > 1e4}]]
    }
    expr {[bisect::result $state] > 9e5 || [bisect::result $state] < 1.1e3}
} -result 1

test worst-either-order {the same worst value whichever order the values come in} -body {
    set values {100 250 90 180}
    list [bisect::worst $values 80 300] [bisect::worst [lreverse $values] 80 300]
} -result {90 90}

test worst-high-side {a value near the upper bound is the worst} -body {
    set values {150 290 100}
    list [bisect::worst $values 80 300] [bisect::worst [lreverse $values] 80 300]
} -result {290 290}

test worst-tie {equal margins go to the lower value in either order} -body {
    set low 80.0
    set high 320.0
    set values [list [expr {$low * 1.25}] [expr {$high / 1.25}]]
    list [bisect::worst $values $low $high] [bisect::worst [lreverse $values] $low $high]
} -result {100.0 100.0}

test worst-outside {a value outside the window is worse than any inside} -body {
    bisect::worst {150 70 310} 80 300
} -result 70

test truncated-output {output without the closing line fails} -body {
    bisect::read_figures [read_case truncated.log] {vout}
} -returnCodes error -match glob -result {*truncated*}

test garbled-value {a value that is not a number fails} -body {
    bisect::read_figures [read_case garbled.log] {vout}
} -returnCodes error -match glob -result {*no number*}

test missing-value {a figure that was never printed fails} -body {
    bisect::read_figures "bisect run complete\n" {vout}
} -returnCodes error -match glob -result {*no value for vout*}

test bad-window {a bisection needs an ordered positive window} -body {
    bisect::start 10 1
} -returnCodes error -match glob -result {*0 < low < high*}

cleanupTests
