set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
foreach block {bitcell prog clamp refbranch precharge latch preamp} { source [file join $root layout tapox_$block.tcl] }

# floorplan of one column, origin at its lower left corner
set column(width) 48.0
set column(bl_x) 4.2
set column(clamp_y) 83.0
set column(prog_y) 96.2
set column(array_y) 136.0
set column(refbranch_x) 21.2
set column(pd_x) 0.4
set column(inhb_x) 0.9
set column(vdd_x) 8.7
set column(vss_x) 10.5
set column(preamp_x) 17.6
set column(preamp_y) 7.5
# the 0.5 um between the latch and the preamp, where SN and SRN run
set column(gap_x) 17.35

# metal3 channel along the bottom edge, shared with the neighbouring columns
set column(channel) {VSS 0.6 1.0 VDD 2.0 1.0 STB 3.2 0.5 SETTLE 4.0 0.5 RANGE 4.8 0.5 PRE 5.6 0.5 VMID 6.4 0.5}

proc channel_y {net} {
    global column
    foreach {name y line} $column(channel) { if {$name eq $net} { return $y } }
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [iu $x] [iu $y]
}

proc draw_column {} {
    global column bitcell prog clamp refbranch precharge latch preamp
    set width $column(width)
    set blx $column(bl_x)
    set top [expr {$column(array_y) + 16 * $bitcell(height)}]

    # bit cells, word 0 at the bottom
    set cell_x [expr {$blx - $bitcell(bl_x)}]
    for {set word 0} {$word < 16} {incr word} {
        set y [expr {$column(array_y) + $word * $bitcell(height)}]
        place tapox_bitcell $cell_x $y
        bar metal3 0.5 0 [expr {$y + $bitcell(fg_y)}] $width [expr {$y + $bitcell(fg_y)}]
        bar metal3 0.5 0 [expr {$y + $bitcell(ws_y)}] $width [expr {$y + $bitcell(ws_y)}]
        set vss_y [expr {$y + $bitcell(vss_y)}]
        rect metal1 0 [expr {$vss_y - 0.115}] $width [expr {$vss_y + 0.115}]
        via123 $column(vss_x) $vss_y
        pin FG$word metal3 0.3 [expr {$y + $bitcell(fg_y)}]
        pin WS$word metal3 0.3 [expr {$y + $bitcell(ws_y)}]
        set fn_x [expr {$cell_x + 3.0}]
        set fn_y [expr {$y + $bitcell(fn_y)}]
        rect metal2 [expr {$fn_x - 0.13}] [expr {$fn_y - 0.13}] [expr {$fn_x + 0.13}] [expr {$fn_y + 0.13}]
        pin FN$word metal2 $fn_x $fn_y
    }

    # program pull-down and the bitline up to the array
    place tapox_prog $blx $column(prog_y)
    wire metal2 0.26 $blx [expr {$column(clamp_y) + $clamp(top)}] $blx $column(array_y)
    rect metal2 [expr {$blx - 0.13}] [expr {$column(array_y) - 1.0}] [expr {$blx + 0.13}] $column(array_y)
    tag BL metal2 $blx [expr {$column(array_y) - 0.5}]

    # clamp row: the clamp and the reference branch abut, so their rails run through
    set cy $column(clamp_y)
    place tapox_clamp $blx $cy
    place tapox_refbranch $column(refbranch_x) $cy
    foreach {name y} [list VCLN $clamp(vcln_y) CLE $clamp(cle_y) VDD $clamp(vdd_y) VSS $clamp(vss_y)] {
        bar metal3 0.5 0 [expr {$cy + $y}] $width [expr {$cy + $y}]
        pin $name metal3 0.3 [expr {$cy + $y}]
    }
    via3 $column(vdd_x) [expr {$cy + $clamp(vdd_y)}]
    via3 $column(vss_x) [expr {$cy + $clamp(vss_y)}]

    # CLE down through the reference branch's clamp row to the preamp
    set preamp_top [expr {$column(preamp_y) + $preamp(edge)}]
    set cle_x [expr {$column(preamp_x) + $preamp(cle_x)}]
    via2 $cle_x [expr {$cy + $clamp(cle_y)}]
    bar metal2 0.26 $cle_x $preamp_top $cle_x [expr {$cy + $clamp(cle_y)}]

    # CLE down the left of the clamp to the precharge's delay chain
    set cle_x $precharge(cle_x)
    via2 $cle_x [expr {$cy + $clamp(cle_y)}]
    bar metal2 0.26 $cle_x $precharge(edge) $cle_x [expr {$cy + $clamp(cle_y)}]

    # VRL over the top of the references
    set vrl_y [expr {$cy + 52.2}]
    set vrl_x [expr {$column(refbranch_x) + $refbranch(vrl_x)}]
    via2 $vrl_x $vrl_y
    bar metal3 0.5 0 $vrl_y $width $vrl_y
    pin VRL metal3 0.3 $vrl_y

    # program controls down the left edge to the sequencer below
    set py $column(prog_y)
    set pd_y [expr {$py + $prog(pd_y)}]
    path metal3 0.5 [expr {$blx + $prog(pd_x)}] $pd_y $column(pd_x) $pd_y
    via2 $column(pd_x) $pd_y
    bar metal2 0.26 $column(pd_x) 0 $column(pd_x) $pd_y
    pin PD metal2 $column(pd_x) 0.2
    set inhb_x [expr {$blx + $prog(inhb_x)}]
    set inhb_y [expr {$py + $prog(inhb_y)}]
    set over [expr {$py + $prog(top) + 0.6}]
    path metal3 0.5 $inhb_x $inhb_y $inhb_x $over $column(inhb_x) $over
    via2 $column(inhb_x) $over
    bar metal2 0.26 $column(inhb_x) 0 $column(inhb_x) $over
    pin INHB metal2 $column(inhb_x) 0.2

    # program block supplies. The inhibit PMOS's ring lies under the VSS strap, so its VDD is
    # taken over to the VDD strap on metal3.
    set vdd_x [expr {$blx + $prog(vdd_x)}]
    set vdd_y [expr {$py + $prog(vdd_y)}]
    via12 $vdd_x $vdd_y
    wire metal3 0.3 $vdd_x $vdd_y $column(vdd_x) $vdd_y
    via3_landed $column(vdd_x) $vdd_y
    set vss_y [expr {$py + $prog(vss_y)}]
    wire metal1 0.29 [expr {$blx + $prog(vss_x)}] $vss_y $column(vss_x) $vss_y
    via123 $column(vss_x) $vss_y

    # channel and supply straps
    foreach {name y line} $column(channel) {
        bar metal3 $line 0 $y $width $y
        pin $name metal3 0.3 $y
    }
    set vdd_y [lindex $column(channel) 4]
    set vss_y [lindex $column(channel) 1]
    via3 $column(vdd_x) $vdd_y
    via3 $column(vss_x) $vss_y
    rect metal4 [expr {$column(vdd_x) - 0.6}] 0 [expr {$column(vdd_x) + 0.6}] $top
    rect metal4 [expr {$column(vss_x) - 0.6}] 0 [expr {$column(vss_x) + 0.6}] $top

    # sense blocks, the precharge and latch drawn in column coordinates
    place tapox_precharge 0 0
    place tapox_latch 0 0
    place tapox_preamp $column(preamp_x) $column(preamp_y)

    # SRN and SRV from the reference branch straight down into the preamp
    set edge [expr {$cy + $clamp(bottom)}]
    foreach x [list $refbranch(srn_x) $refbranch(srv_x)] {
        set x [expr {$column(refbranch_x) + $x}]
        bar metal2 0.26 $x $preamp_top $x $edge
    }

    # SN from the precharge's jog down the gap to the preamp's switches, under no other line
    set gap $column(gap_x)
    set sn_y [expr {$column(preamp_y) + $preamp(sn_y)}]
    path metal2 0.26 $precharge(right) $precharge(sn_jog_y) $gap $precharge(sn_jog_y) $gap $sn_y

    # SRN from the normal mirror's diode down the gap to the latch's bias gate
    set srn_y [expr {$column(preamp_y) + $preamp(srn_exit_y)}]
    path metal3 0.3 $column(preamp_x) $srn_y $gap $srn_y $gap $latch(srn_y) $latch(right) $latch(srn_y)

    # PRE past the latch to the precharge
    set pre_y [channel_y PRE]
    via2 $precharge(pre_x) $pre_y
    bar metal2 0.26 $precharge(pre_x) $pre_y $precharge(pre_x) $precharge(bottom)

    # latch to precharge, across the gap between them
    foreach x [list $latch(sn_x) $latch(sh_x) $latch(az_x)] {
        bar metal2 0.26 $x $latch(top) $x $precharge(bottom)
    }
    bar metal3 0.3 $latch(vmid_x) $latch(top) $latch(vmid_x) $precharge(bottom)

    # latch to the channel and out of the column
    foreach {net x} [list STB $latch(stb_x) VMID $latch(vmid_x)] {
        set y [channel_y $net]
        via2 $x $y
        bar metal2 0.26 $x $y $x $latch(bottom)
    }
    bar metal2 0.26 $latch(dout_x) 0 $latch(dout_x) $latch(bottom)
    pin DOUT metal2 $latch(dout_x) 0.2

    # inner sense nets named at the lower edge of the clamp row
    set edge [expr {$edge + 0.2}]
    tag X metal2 [expr {$blx + $clamp(x_x)}] $edge
    tag SN metal2 [expr {$blx + $clamp(sn_x)}] $edge
    tag SRN metal2 [expr {$column(refbranch_x) + $refbranch(srn_x)}] $edge
    tag SRV metal2 [expr {$column(refbranch_x) + $refbranch(srv_x)}] $edge
}

# start from an empty build: load would read a saved cell back, and gencell would then
# regenerate its old devices in place under the new wiring
file delete -force [file join $root build mag] [file join $root build gds]
file mkdir [file join $root build mag] [file join $root build gds]
cd [file join $root build mag]
units internal
snap internal

set failed 0
foreach cell {tapox_bitcell tapox_prog tapox_clamp tapox_refbranch tapox_precharge tapox_latch tapox_preamp} {
    load $cell -silent
    draw_[string range $cell 6 end]
    incr failed [drc_report $cell]
    save $cell
    gds write [file join $root build gds $cell.gds]
}

load tapox_column -silent
draw_column
incr failed [drc_report tapox_column]
save tapox_column
gds write [file join $root build gds tapox_column.gds]

if {$failed} { puts "layout failed: $failed drc errors in Magic" }
quit -noprompt
