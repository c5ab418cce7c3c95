set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
foreach block {bitcell prog clamp refbranch} { source [file join $root layout tapox_$block.tcl] }

# start from nothing, so that no saved cell or generated device is reused
file delete -force [file join $root build mag] [file join $root build gds]
file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
units internal
snap internal

set failed 0
foreach cell {tapox_bitcell tapox_prog tapox_clamp tapox_refbranch} {
    load $cell -silent
    draw_[string range $cell 6 end]
    incr failed [drc_report $cell]
    save $cell
    gds write [file join $root build gds $cell.gds]
}
if {$failed} { puts "layout failed: $failed drc errors in Magic" }
quit -noprompt
