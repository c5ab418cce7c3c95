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

# A divider reads programmed below its threshold, which is the upper resistor rt.
proc divider_programmed {rb rt} {
    set work [makeDirectory divider]
    set deck [file join $work [incr ::divider_runs].sp]
    set handle [open $deck w]
    puts $handle [string map [list ".param rb=1k" ".param rb=$rb" "rt top out 10k" "rt top out $rt"] [read_case divider.sp]]
    close $handle
    set figures [bisect::read_figures [bisect::run_ngspice $deck $deck.log] {vout}]
    return [expr {[dict get $figures vout] < 0.9}]
}

proc divider_threshold {steps} {
    set state [bisect::start 1e3 1e6]
    for {set step 0} {$step < $steps} {incr step} {
        set state [bisect::update $state [divider_programmed [bisect::probe $state] 10k]]
    }
    return [bisect::result $state]
}

# A search whose first decision sees the threshold first_rt and every later one sees rt; the
# final bracket is then read again with the threshold at reread_rt.
proc divider_search {steps first_rt rt reread_rt margin} {
    set state [bisect::start 1e3 1e6]
    for {set step 0} {$step < $steps} {incr step} {
        set threshold [expr {$step == 0 ? $first_rt : $rt}]
        set state [bisect::update $state [divider_programmed [bisect::probe $state] $threshold]]
    }
    lassign [bisect::ends $state $margin] low high
    return [bisect::confirm $state [divider_programmed $low $reread_rt] [divider_programmed $high $reread_rt] $margin]
}

# a synthetic sense decision: programmed below the threshold, or above it when swapped
proc synthetic_search {steps threshold {swapped 0} {margin 0}} {
    set state [bisect::start 1e3 1e6]
    for {set step 0} {$step < $steps} {incr step} {
        set probe [bisect::probe $state]
        set state [bisect::update $state [expr {($probe < $threshold) != $swapped}]]
    }
    lassign [bisect::ends $state $margin] low high
    return [bisect::confirm $state [expr {($low < $threshold) != $swapped}] [expr {($high < $threshold) != $swapped}] $margin]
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

test confirm-consistent {a search whose decisions agree is confirmed at its threshold} -body {
    set found [divider_search 12 10k 10k 10k 0.02]
    expr {abs($found / 1e4 - 1) < 5e-3}
} -result 1

test confirm-first-decision {a first decision from another history leaves the bracket at the first probe and fails} -body {
    divider_search 12 40k 10k 10k 0.02
} -returnCodes error -match glob -result {the final bracket read again at 3.1e+04 and 3.23?e+04 reads unprogrammed at both ends, *}

test confirm-margin {a trip that moves by 1 % before the second reading stays inside the 2 % margin} -body {
    set found [divider_search 12 10k 10k 10.1k 0.02]
    expr {abs($found / 1e4 - 1) < 5e-3}
} -result 1

test confirm-no-margin {without the margin the same 1 % move fails} -body {
    divider_search 12 10k 10k 10.1k 0
} -returnCodes error -match glob -result {the final bracket read again at 99?? and 1.00?e+04 reads programmed at both ends, *}

test confirm-synthetic {the synthetic decision is confirmed within the last bracket of its threshold} -body {
    set found [synthetic_search 16 2e4 0 0.02]
    expr {abs($found / 2e4 - 1) < 1e-3}
} -result 1

test confirm-swapped-sign {a swapped decision runs to the top of the window and fails} -body {
    synthetic_search 16 2e4 1 0.02
} -returnCodes error -match glob -result {the final bracket read again at 9.80?e+05 and 1.02e+06 reads programmed at both ends, *}

test confirm-inverted {a bracket that reads unprogrammed below and programmed above fails} -body {
    bisect::confirm [bisect::start 1e4 2e4] 0 1
} -returnCodes error -result {the final bracket read again reads inverted: 1e+04 unprogrammed and 2e+04 programmed}

test ends-margin {the ends are read outside the bracket by the margin} -body {
    lmap end [bisect::ends [bisect::start 1e4 2e4] 0.02] { format %.6g $end }
} -result {9803.92 20400}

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
