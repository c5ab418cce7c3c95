set prog(top) 4.9
set prog(bottom) -4.9

proc draw_prog {} {
    global prog dev

    # pull-down, drain in the middle column under the bitline, which runs straight through
    device pd sky130_fd_pr__nfet_01v8 0 0 w 7 l 0.15 nf 2 guard 1
    foreach y {-1.5 -0.5 0.5 1.5 2.5} { via1 [sd_x pd 1] $y }
    wire metal2 0.26 0 $prog(bottom) 0 $prog(top)

    # sources to the ring, one up and one down, clear of the gate contacts
    lassign [strap_tap pd top] x1 top_y
    lassign [strap_tap pd bottom] x1 vss_y
    lassign [lindex $dev(pd,sd) 0] x y1 y2
    rect metal1 [expr {$x - 0.115}] $y2 [expr {$x + 0.115}] $top_y
    lassign [lindex $dev(pd,sd) 2] x y1 y2
    rect metal1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] $y1
    set vss_x $x

    # gate contacts alternate top and bottom, joined on metal3
    lassign [lindex [gates pd top] 0] x1 y1
    lassign [lindex [gates pd bottom] 0] x2 y2
    rect metal1 [expr {$x1 - 0.145}] [expr {$y1 - 0.115}] 1.63 [expr {$y1 + 0.115}]
    rect metal1 -1.63 [expr {$y2 - 0.115}] [expr {$x2 + 0.145}] [expr {$y2 + 0.115}]
    via12 1.5 $y1
    via12 -1.5 $y2
    set low [expr {$y2 - 0.7}]
    path metal3 0.5 1.5 $y1 1.5 $low -1.5 $low -1.5 $y2

    # inhibit pmos beside it, drain to the bitline
    device inh sky130_fd_pr__pfet_01v8 3.6 2.0 w 0.84 l 0.35 nf 1 guard 1
    set y [sd_y inh 0]
    via1 [sd_x inh 0] $y
    wire metal2 0.26 0 $y [sd_x inh 0] $y
    lassign [strap_tap inh right] rx
    wire metal1 0.23 [sd_x inh 1] $y $rx $y
    lassign [lindex [gates inh bottom] 0] x gy
    rect metal1 [expr {$x - 0.145}] [expr {$gy - 0.2}] [expr {$x + 0.145}] [expr {$gy + 0.115}]
    lassign [lindex [gates inh top] 0] x gy
    rect metal1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$x + 0.145}] [expr {$gy + 0.6}]
    set prog(inhb_y) [expr {$gy + 0.4}]
    via12 $x $prog(inhb_y)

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
