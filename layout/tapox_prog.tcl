set prog(top) 8.6
set prog(bottom) -8.6

proc draw_prog {} {
    global prog dev

    # thick-oxide pull-down, drain in the middle column under the bitline, which runs straight through
    device pd sky130_fd_pr__nfet_g5v0d10v5 0 0 w 14 l 0.5 nf 2 guard 1 botc 0
    foreach y {-5.5 -4.5 -3.5 -2.5 -1.5 -0.5 0.5 1.5 2.5 3.5 4.5 5.5} { via1 [sd_x pd 1] $y }
    wire metal2 0.26 0 $prog(bottom) 0 $prog(top)

    # both sources down to the ring, the gate contacts being on top only
    lassign [strap_tap pd bottom] x1 vss_y
    foreach column {0 2} {
        lassign [lindex $dev(pd,sd) $column] x y1 y2
        rect metal1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] $y1
    }
    set vss_x $x

    # gate contacts joined on metal1, then down the right side on metal3
    lassign [lindex [gates pd top] 0] x1 y1
    rect metal1 [expr {$x1 - 0.145}] [expr {$y1 - 0.115}] 1.63 [expr {$y1 + 0.115}]
    via12 1.5 $y1
    set low [expr {$prog(bottom) + 0.3}]
    path metal3 0.5 1.5 $y1 1.5 $low
    set prog(pd_x) 1.5
    set prog(pd_y) $low

    # inhibit pmos beside it: two fingers, drain in the middle to the bitline, sources to the ring
    device inh sky130_fd_pr__pfet_01v8 5.2 5.0 w 1 l 0.35 nf 2 guard 1
    set y [sd_y inh 1]
    via1 [sd_x inh 1] $y
    wire metal2 0.26 0 $y [sd_x inh 1] $y
    lassign [strap_tap inh right] rx y_inh_ring
    lassign [strap_tap inh left] lx
    wire metal1 0.23 [sd_x inh 2] $y $rx $y
    wire metal1 0.23 $lx $y [sd_x inh 0] $y
    foreach pad [gates inh bottom] {
        lassign $pad x gy
        rect metal1 [expr {$x - 0.145}] [expr {$gy - 0.2}] [expr {$x + 0.145}] [expr {$gy + 0.115}]
    }
    set gy [gate_bar inh top]
    lassign [lindex [gates inh top] 0] x
    rect metal1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$x + 0.145}] [expr {$gy + 0.6}]
    set prog(inhb_y) [expr {$gy + 0.4}]
    set prog(inhb_x) $x
    via12 $x $prog(inhb_y)

    # bleeder under the inhibit pmos: source to the bitline, gate and drain down to the VSS
    # strap, ring on VDD with the inhibit pmos's ring
    device bld sky130_fd_pr__pfet_01v8 5.2 -3.0 w 0.42 l 1 nf 1 guard 1
    set y [sd_y bld 0]
    via1 [sd_x bld 0] $y
    wire metal2 0.26 0 $y [sd_x bld 0] $y
    lassign [lindex [gates bld bottom] 0] gx gy
    wire metal1 0.23 $gx $gy $gx $vss_y
    wire metal1 0.23 $vss_x $vss_y $gx $vss_y
    set drain_x [sd_x bld 1]
    via1 $drain_x $y
    path metal2 0.26 $drain_x $y $drain_x -5.0 $gx -5.0
    via1 $gx -5.0
    lassign [strap_tap bld right] ring_x ring_y1
    wire metal1 0.23 $ring_x $ring_y1 $ring_x $y_inh_ring

    set prog(vdd_x) $rx
    set prog(vdd_y) $y
    set prog(vss_x) $vss_x
    set prog(vss_y) $vss_y

    pin BL metal2 0 [expr {$prog(top) - 0.2}]
    pin PD metal3 1.5 $low
    pin INHB metal3 $x $prog(inhb_y)
    pin VDD metal1 $rx $y
    pin VSS metal1 $vss_x $vss_y
}
