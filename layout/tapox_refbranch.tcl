set refbranch(left) -0.6
set refbranch(right) 26.4
set refbranch(bottom) -4.9
set refbranch(srn_x) 16.845
set refbranch(srv_x) 23.045
set refbranch(vrl_x) 0.0

# res_high_po lengths are per segment, trimmed so that Magic extracts 268.5 and 65.7 um in all
set refbranch(rn_segment) 22.47
set refbranch(rv_segment) 22.12

# drawn as the cell clamp in tapox_clamp, dummies and ring included, on the same row
proc replica_clamp {name x} {
    global clamp
    device $name sky130_fd_pr__nfet_01v8 $x 0 w 4.2 l 1 nf 3 guard 1
    tie_dummies $name
    foreach y {-1.5 -0.5 0.5 1.5} {
        via1 [sd_x $name 1] $y
        via1 [sd_x $name 2] $y
    }
    wire metal2 0.26 [sd_x $name 1] -1.5 [sd_x $name 1] 1.5
    wire metal2 0.26 [sd_x $name 2] 1.5 [sd_x $name 2] $clamp(bottom)
    lassign [lindex [gates $name top] 1] gx gy
    pad_patch $name top
    riser $gx $gy $clamp(vcln_y)
    via12 $gx $clamp(vcln_y)
    lassign [strap_tap $name bottom] x1 y
    drop [expr {$x + 1.3}] $y $clamp(vss_y)
}

proc draw_refbranch {} {
    global clamp refbranch dev
    set row 8.0

    # replica clamps, source columns under the cascode drains
    replica_clamp mcn 16.2
    replica_clamp mcv 22.4

    # replica cascodes and the dummy bitline load of 15 fingers
    device my sky130_fd_pr__nfet_g5v0d10v5 7.0 $row w 3.7333 l 0.5 nf 15 guard 1
    device mkn sky130_fd_pr__nfet_g5v0d10v5 15.95 $row w 3.73 l 0.5 nf 1 guard 1
    device mkv sky130_fd_pr__nfet_g5v0d10v5 19.37 $row w 3.73 l 0.5 nf 1 guard 1

    # BN straight up, BV jogs over to its cascode
    set bn_x [sd_x mkn 0]
    foreach y {7.0 8.0 9.0} { via1 $bn_x $y }
    wire metal2 0.26 $bn_x 1.5 $bn_x 9.0
    set bv_x [sd_x mkv 0]
    foreach y {6.5 7.0} { via1 $bv_x $y }
    path metal2 0.26 [sd_x mcv 1] 1.5 [sd_x mcv 1] 4.5 $bv_x 4.5 $bv_x 7.0

    # dummy load: odd columns to BN, even columns to VRL, gates to ground
    for {set i 0} {$i < 16} {incr i} {
        via1 [sd_x my $i] [expr {$i % 2 ? $row + 1.0 : $row - 1.0}]
    }
    wire metal2 0.26 [sd_x my 1] [expr {$row + 1.0}] $bn_x [expr {$row + 1.0}]
    wire metal2 0.26 $refbranch(vrl_x) [expr {$row - 1.0}] [sd_x my 14] [expr {$row - 1.0}]
    set gy [gate_bar my top]
    lassign [strap_tap my top] x1 ty
    rect metal1 6.855 $gy 7.145 $ty

    # ring straps of the cascode row, joined and dropped to the ground rail
    foreach name {my mkn mkv} { lassign [strap_tap $name bottom] x1 sy }
    wire metal1 0.29 0.5 $sy 20.5 $sy
    drop 1.0 $sy $clamp(vss_y)

    # cascode gates to VDD
    set gy [lindex [gates mkn top] 0 1]
    wire metal1 0.23 [lindex [gates mkn top] 0 0] $gy 25.6 $gy
    drop 25.6 $gy $clamp(vdd_y)

    # references
    device rn sky130_fd_pr__res_high_po_0p69 8.0 31.5 l $refbranch(rn_segment) nx 12 snake 1 guard 1
    device rv sky130_fd_pr__res_high_po_1p41 20.0 29.4 l $refbranch(rv_segment) nx 3 snake 1 guard 1
    set ends {}
    foreach name {rn rv} {
        foreach r [lsort -real -index 1 [lsort -real -index 0 $dev($name,res)]] {
            lassign $r x1 y1 x2 y2
            set x [expr {($x1 + $x2) / 2.0}]
            set y [expr {($y1 + $y2) / 2.0}]
            foreach dy {-0.6 0 0.6} { mcon $x [expr {$y + $dy}] }
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.8}] [expr {$x + 0.145}] [expr {$y + 0.8}]
            via1 $x $y
            lappend ends [list $x $y]
        }
    }
    lassign $ends rn_left rn_right rv_low rv_high
    lassign $rn_left rnlx rnly
    lassign $rn_right rnrx rnry
    lassign $rv_low rvlx rvly
    lassign $rv_high rvhx rvhy

    # FN and FV from the cascode sources
    foreach y {7.0 8.0 9.0} { via1 [sd_x mkn 1] $y }
    path metal2 0.26 [sd_x mkn 1] 7.0 [sd_x mkn 1] $rnry $rnrx $rnry
    foreach y {7.0 8.0 9.0} { via1 [sd_x mkv 1] $y }
    path metal2 0.26 [sd_x mkv 1] 7.0 [sd_x mkv 1] $rvly $rvlx $rvly

    # VRL around the left side and over the top of RN
    set top 52.2
    path metal2 0.26 $rnlx $rnly $refbranch(vrl_x) $rnly
    path metal2 0.26 $rvhx $rvhy $rvhx $top $refbranch(vrl_x) $top $refbranch(vrl_x) [expr {$row - 1.0}]

    # resistor rings to the cascode row ring
    lassign [strap_tap rn bottom] x1 ry1
    lassign [strap_tap rv bottom] x1 ry2
    rect metal1 14.8 [expr {min($ry1, $ry2) - 0.145}] 17.4 [expr {max($ry1, $ry2) + 0.145}]
    rect metal1 6.855 $ty 7.145 $ry1

    rails $refbranch(left) $refbranch(right) [list $clamp(vcln_y) 0.5 $clamp(vdd_y) 0.5 $clamp(vss_y) 0.5]

    pin SRN metal2 $refbranch(srn_x) [expr {$clamp(bottom) + 0.2}]
    pin SRV metal2 $refbranch(srv_x) [expr {$clamp(bottom) + 0.2}]
    pin VCLN metal3 $refbranch(left) $clamp(vcln_y)
    pin VRL metal2 $refbranch(vrl_x) 20.0
    pin VDD metal3 $refbranch(left) $clamp(vdd_y)
    pin VSS metal3 $refbranch(left) $clamp(vss_y)
}
