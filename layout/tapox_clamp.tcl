set clamp(left) -2.3
set clamp(right) 16.4
set clamp(top) 4.0
set clamp(bottom) -4.9
set clamp(vcln_y) 3.4
set clamp(cle_y) 1.0
set clamp(vdd_y) -3.6
set clamp(vss_y) -4.4
set clamp(x_x) 4.2
set clamp(sn_x) 9.6

proc draw_clamp {} {
    global clamp

    # follower between dummies, drawn as the replicas in tapox_refbranch, source under the bitline
    device mc sky130_fd_pr__nfet_01v8 0.645 0 w 4.2 l 1 nf 3 guard 1
    tie_dummies mc
    foreach y {-1.5 -0.5 0.5 1.5} {
        via1 [sd_x mc 1] $y
        via1 [sd_x mc 2] $y
    }
    wire metal2 0.26 0 -1.5 0 $clamp(top)
    wire metal2 0.26 [sd_x mc 2] -1.5 [sd_x mc 2] 1.5
    path metal2 0.26 [sd_x mc 2] -1.5 $clamp(x_x) -1.5 $clamp(x_x) $clamp(bottom)
    lassign [lindex [gates mc top] 1] x y
    pad_patch mc top
    riser $x $y $clamp(vcln_y)
    via12 $x $clamp(vcln_y)
    lassign [strap_tap mc bottom] x1 y
    drop 1.0 $y $clamp(vss_y)

    # transmission gate from X to SN
    device msn sky130_fd_pr__nfet_01v8 5.0 0 w 1 l 0.15 nf 1 guard 1
    device msp sky130_fd_pr__pfet_01v8_lvt 8.0 0 w 1 l 0.35 nf 1 guard 1
    foreach name {msn msp} {
        via1 [sd_x $name 0] -0.25
        via1 [sd_x $name 1] 0.25
        pad_patch $name bottom
    }
    path metal2 0.26 $clamp(x_x) -1.5 $clamp(x_x) -0.25 [sd_x msp 0] -0.25
    path metal2 0.26 [sd_x msn 1] 0.25 $clamp(sn_x) 0.25 $clamp(sn_x) $clamp(bottom)

    lassign [lindex [gates msn top] 0] x y
    riser $x $y $clamp(cle_y)
    via12 $x $clamp(cle_y)
    lassign [lindex [gates msp top] 0] x y
    riser $x $y 1.6
    via1 $x 1.6

    lassign [strap_tap msn bottom] x1 y
    drop 5.0 $y $clamp(vss_y)
    lassign [strap_tap msp bottom] x1 y
    drop 8.0 $y $clamp(vdd_y)

    # CLE inverter, sources run down to the ring straps
    device mip sky130_fd_pr__pfet_01v8 12.0 0 w 0.84 l 0.15 nf 1 guard 1 botc 0
    device min sky130_fd_pr__nfet_01v8 15.0 0 w 0.42 l 0.15 nf 1 guard 1 botc 0
    foreach {name rail} {mip vdd_y min vss_y} {
        set y [sd_y $name 0]
        via1 [sd_x $name 0] $y
        path metal2 0.26 8.0 1.6 [sd_x $name 0] 1.6 [sd_x $name 0] $y
        lassign [strap_tap $name bottom] x1 sy
        wire metal1 0.23 [sd_x $name 1] $y [sd_x $name 1] $sy
        drop [expr {[sd_x $name 1] - 0.6}] $sy $clamp($rail)
        lassign [lindex [gates $name top] 0] x gy
        set vx [expr {$x + 0.5}]
        path metal1 0.23 $x $gy $vx $gy $vx $clamp(cle_y)
        via12 $vx $clamp(cle_y)
    }

    rails $clamp(left) $clamp(right) [list $clamp(vcln_y) 0.5 $clamp(cle_y) 0.5 $clamp(vdd_y) 0.5 $clamp(vss_y) 0.5]

    pin BL metal2 0 [expr {$clamp(top) - 0.2}]
    pin X metal2 $clamp(x_x) [expr {$clamp(bottom) + 0.2}]
    pin SN metal2 $clamp(sn_x) [expr {$clamp(bottom) + 0.2}]
    pin VCLN metal3 $clamp(left) $clamp(vcln_y)
    pin CLE metal3 $clamp(left) $clamp(cle_y)
    pin VDD metal3 $clamp(left) $clamp(vdd_y)
    pin VSS metal3 $clamp(left) $clamp(vss_y)
}
