# trip-point search over a cell resistance, and the ngspice output it reads

package require Tcl 8.6
namespace eval bisect {}

# ngspice output

# Every deck ends its control block by echoing this line, so output that stops
# early (a crash, a killed run, a full disk) is told from a finished run.
set bisect::done_marker "bisect run complete"

proc bisect::read_figures {text names} {
    if {[string first $bisect::done_marker $text] < 0} {
        error "ngspice output is truncated: no '$bisect::done_marker' line"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} continue
        set key [string tolower $name]
        if {$key ni $names} continue
        if {![string is double -strict $value]} {
            error "ngspice output has no number for $name: '$line'"
        }
        dict set found $key $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "ngspice output has no value for $name" }
    }
    return $found
}

proc bisect::run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "ngspice failed on $deck: $message"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# search, on a log scale

proc bisect::start {low high} {
    if {!($low > 0 && $high > $low)} { error "bisection needs 0 < low < high, got $low $high" }
    return [dict create low $low high $high]
}

proc bisect::probe {state} {
    return [expr {sqrt([dict get $state low] * [dict get $state high])}]
}

# A programmed reading puts the probe below the trip, so the trip lies above it.
proc bisect::update {state programmed} {
    set value [probe $state]
    if {$programmed} {
        dict set state low $value
    } else {
        dict set state high $value
    }
    return $state
}

proc bisect::result {state} {
    return [probe $state]
}

proc bisect::bracket {state} {
    return [list [dict get $state low] [dict get $state high]]
}

# A bisection never goes back to the side that it left, so a wrong decision only shows when the
# final bracket is read again: below its low end the cell must read programmed, above its high
# end unprogrammed. The two points are moved out by margin (a fraction), so that a decision
# closer to the trip than its own repeatability does not fail the search.
proc bisect::ends {state {margin 0}} {
    lassign [bracket $state] low high
    return [list [expr {$low / (1 + $margin)}] [expr {$high * (1 + $margin)}]]
}

proc bisect::confirm {state low_programmed high_programmed {margin 0}} {
    lassign [ends $state $margin] low high
    if {$low_programmed && !$high_programmed} { return [result $state] }
    if {$low_programmed == $high_programmed} {
        set reading [expr {$low_programmed ? "programmed" : "unprogrammed"}]
        error [format "the final bracket read again at %.4g and %.4g reads %s at both ends, so the trip lies outside it" \
            $low $high $reading]
    }
    error [format "the final bracket read again reads inverted: %.4g unprogrammed and %.4g programmed" $low $high]
}

# worst of several trip values against a window

proc bisect::margin {value low high} {
    return [expr {min(log($value / double($low)), log(double($high) / $value))}]
}

# The smallest margin wins; equal margins go to the lower value, so the choice
# does not depend on the order in which the values arrive.
proc bisect::worst {values low high} {
    if {[llength $values] == 0} { error "no values to pick the worst from" }
    set best {}
    foreach value $values {
        set margin [margin $value $low $high]
        if {$best eq "" || $margin < $best_margin || ($margin == $best_margin && $value < $best)} {
            set best $value
            set best_margin $margin
        }
    }
    return $best
}
