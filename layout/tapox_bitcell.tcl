set bitcell(width) 5.8
set bitcell(height) 6.5
set bitcell(bl_x) 1.105
set bitcell(vss_y) 0.42
set bitcell(fg_y) 4.0
set bitcell(ws_y) 5.39
set bitcell(fn_y) 3.25

proc draw_bitcell {} {
    global bitcell
    set width $bitcell(width)
    set height $bitcell(height)
    set y $bitcell(fn_y)

    # The fuse stays 1 um clear of the cascode's ring, so that the thick-oxide marker that
    # Magic grows around the cascode never covers it. Its lower gate contact is left out because
    # it would be an island under the metal1 minimum area.
    device casc sky130_fd_pr__nfet_g5v0d10v5 1.5 $y w 3.73 l 0.5 nf 1 guard 1
    device fuse sky130_fd_pr__nfet_01v8 4.6 [expr {$y + 0.155}] w 0.42 l 0.15 nf 1 guard 1 botc 0
    set y [sd_y fuse 0]

    # bitline
    set x [sd_x casc 0]
    via1 $x $y
    bar metal2 0.26 $x 0 $x $height

    # fuse node
    foreach {name i} {casc 1 fuse 0 fuse 1} { via1 [sd_x $name $i] $y }
    wire metal2 0.26 [sd_x casc 1] $y [sd_x fuse 1] $y

    # fuse gate
    lassign [lindex [gates fuse top] 0] x gy
    rect metal1 [expr {$x - 0.145}] [expr {$gy - 0.115}] [expr {$x + 0.145}] [expr {$bitcell(fg_y) + 0.16}]
    via12 $x $bitcell(fg_y)
    bar metal3 0.5 0 $bitcell(fg_y) $width $bitcell(fg_y)

    # select gate
    lassign [lindex [gates casc top] 0] x gy
    rect metal1 [expr {$x - 0.23}] [expr {$gy - 0.115}] 3.13 [expr {$gy + 0.115}]
    via12 3.0 $gy
    bar metal3 0.5 0 $gy $width $gy

    # ground
    strap_tap casc bottom
    lassign [strap_tap fuse bottom] x1 ty
    wire metal1 0.23 4.6 $ty 4.6 $bitcell(vss_y)
    rect metal1 0 [expr {$bitcell(vss_y) - 0.115}] $width [expr {$bitcell(vss_y) + 0.115}]

    pin FG metal3 0.4 $bitcell(fg_y)
    pin WS metal3 0.4 $bitcell(ws_y)
    pin BL metal2 $bitcell(bl_x) [expr {$height - 0.3}]
    pin FN metal2 3.0 $y
    pin VSS metal1 0.4 $bitcell(vss_y)
}
