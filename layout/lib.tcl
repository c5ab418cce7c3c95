# the scripts work in um, Magic's internal unit is 5 nm
proc iu {value} {
    return [expr {int(round($value * 200.0))}]
}

proc um {internal} {
    return [expr {$internal / 200.0}]
}

proc set_box {x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# horizontal or vertical segment of the given width, ends extended by half the width
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# straight line that ends exactly at its end points, for lines that abut a neighbour
proc bar {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y1 + $h}]
    } else {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x1 + $h}] $y2
    }
}

# path through a list of points
proc path {layer width args} {
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        wire $layer $width $x1 $y1 $x2 $y2
    }
}

# contacts and vias, centred on the point

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc via123 {x y} {
    via12 $x $y
    via3 $x $y
}

# a net name for probes, no port
proc tag {name layer x y} {
    set_box [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    label $name center $layer
}

proc pin {name layer x y} {
    tag $name $layer $x $y
    port make
}

# a cell file as a dictionary of layer to rectangles, in internal units
proc read_mag {path} {
    set layers [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        } elseif {[regexp {^string FIXED_BBOX (.*)$} $line -> bbox]} {
            dict set layers FIXED_BBOX [list $bbox]
        }
    }
    close $file
    return $layers
}

proc overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# place a kit device with its centre at (x, y) and read its terminals back from the generated
# cell: contact columns as {x y1 y2} left to right, gate contacts as {x y}, guard ring contact
# segments and resistor end contacts as {x1 y1 x2 y2}
proc device {name generator x y args} {
    global dev
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    set def [instance list celldef $name]
    writeall force $def
    set layers [read_mag $def.mag]
    lassign [lindex [dict get $layers FIXED_BBOX] 0] fx1 fy1 fx2 fy2
    lassign [instance list abutment $name] ax1 ay1 ax2 ay2
    select cell $name
    lassign [box values] bx1 by1
    set ox [expr {$ax1 - $fx1}]
    set oy [expr {$ay1 - $fy1}]
    set dx [expr {[iu $x] - $ox}]
    set dy [expr {[iu $y] - $oy}]
    move to [expr {$bx1 + $dx}] [expr {$by1 + $dy}]
    select clear
    set ox [iu $x]
    set oy [iu $y]

    set polycont {}
    if {[dict exists $layers polycont]} { set polycont [dict get $layers polycont] }
    set sd {}
    set gate {}
    if {[dict exists $layers viali]} {
        foreach r [dict get $layers viali] {
            lassign $r x1 y1 x2 y2
            set isgate 0
            foreach p $polycont { if {[overlaps $r $p]} { set isgate 1 } }
            if {$isgate} {
                lappend gate [list [um [expr {$ox + ($x1 + $x2) / 2.0}]] [um [expr {$oy + ($y1 + $y2) / 2.0}]]]
            } else {
                lappend sd [list [um [expr {$ox + ($x1 + $x2) / 2.0}]] [um [expr {$oy + $y1}]] [um [expr {$oy + $y2}]]]
            }
        }
    }
    set dev($name,sd) [lsort -real -index 0 $sd]
    set dev($name,gate) [lsort -real -index 0 $gate]

    set tap {}
    foreach layer {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont} {
        if {![dict exists $layers $layer]} continue
        foreach r [dict get $layers $layer] {
            lassign $r x1 y1 x2 y2
            lappend tap [list [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]] [um [expr {$ox + $x2}]] [um [expr {$oy + $y2}]]]
        }
    }
    set dev($name,tap) $tap

    set res {}
    if {[dict exists $layers xpolycontact]} {
        foreach r [dict get $layers xpolycontact] {
            lassign $r x1 y1 x2 y2
            lappend res [list [um [expr {$ox + $x1}]] [um [expr {$oy + $y1}]] [um [expr {$ox + $x2}]] [um [expr {$oy + $y2}]]]
        }
    }
    set dev($name,res) [lsort -real -index 0 $res]
    set dev($name,center) [list $x $y]
}

# terminal accessors

proc sd_x {name i} {
    global dev
    return [lindex $dev($name,sd) $i 0]
}

proc sd_y {name i} {
    global dev
    lassign [lindex $dev($name,sd) $i] x y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc gates {name side} {
    global dev
    lassign $dev($name,center) cx cy
    set result {}
    foreach g $dev($name,gate) {
        lassign $g x y
        if {($side eq "top" && $y > $cy) || ($side eq "bottom" && $y < $cy)} { lappend result $g }
    }
    return $result
}

proc tap_side {name side} {
    global dev
    set best ""
    foreach t $dev($name,tap) {
        lassign $t x1 y1 x2 y2
        switch $side {
            bottom { set key [expr {-$y1}] }
            top { set key $y2 }
            left { set key [expr {-$x1}] }
            right { set key $x2 }
        }
        if {$best eq "" || $key > $bestkey} { set best $t; set bestkey $key }
    }
    return $best
}

# a metal1 strap over a guard ring segment, with contacts every 0.5 um or so
proc strap_tap {name side} {
    lassign [tap_side $name $side] x1 y1 x2 y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        set n [expr {max(1, int(($x2 - $x1 - 0.17) / 0.5))}]
        set step [expr {($x2 - $x1 - 0.17) / max(1, $n)}]
        for {set i 0} {$i <= $n} {incr i} { mcon [expr {$x1 + 0.085 + $i * $step}] $y }
        rect metal1 [expr {$x1 - 0.03}] [expr {$y - 0.145}] [expr {$x2 + 0.03}] [expr {$y + 0.145}]
        return [list $x1 $y $x2 $y]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        set n [expr {max(1, int(($y2 - $y1 - 0.17) / 0.5))}]
        set step [expr {($y2 - $y1 - 0.17) / max(1, $n)}]
        for {set i 0} {$i <= $n} {incr i} { mcon $x [expr {$y1 + 0.085 + $i * $step}] }
        rect metal1 [expr {$x - 0.145}] [expr {$y1 - 0.03}] [expr {$x + 0.145}] [expr {$y2 + 0.03}]
        return [list $x $y1 $x $y2]
    }
}

# join the gate contacts along one side with a metal1 bar, returns its centre line y
proc gate_bar {name side} {
    set pads [gates $name $side]
    set y [lindex $pads 0 1]
    set x1 [lindex $pads 0 0]
    set x2 [lindex $pads end 0]
    rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
    return $y
}

proc drc_report {cell} {
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        incr count [llength $boxes]
        puts "drc $cell: $why at [lrange $boxes 0 5]"
    }
    puts "drc $cell: $count"
    return $count
}

# widen the unused gate contacts on one side to the metal1 minimum area
proc pad_patch {name side} {
    foreach g [gates $name $side] {
        lassign $g x y
        if {$side eq "top"} {
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.215}]
        } else {
            rect metal1 [expr {$x - 0.145}] [expr {$y - 0.215}] [expr {$x + 0.145}] [expr {$y + 0.115}]
        }
    }
}

# three fingers in one diffusion: the middle one is the device, the outer ones are
# dummies tied gate, source and drain to their own outer diffusion column
proc tie_dummies {name} {
    foreach {finger column} {0 0 2 3} {
        lassign [lindex [gates $name bottom] $finger] x gy
        set cx [sd_x $name $column]
        via1 $x $gy
        via1 $cx 0.0
        path metal2 0.26 $x $gy $cx $gy $cx 0.0
    }
    wire metal2 0.26 [sd_x $name 0] 0 [sd_x $name 1] 0
    wire metal2 0.26 [sd_x $name 2] 0 [sd_x $name 3] 0
}

# metal1 from a gate contact at (x, y) up or down to a via at (x, to)
proc riser {x y to} {
    if {$to > $y} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$to + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$to - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

proc rails {left right rows} {
    foreach {y width} $rows { bar metal3 $width $left $y $right $y }
}

# metal1 drop from a ring strap to a metal3 rail
proc drop {x from to} {
    wire metal1 0.29 $x $from $x $to
    via12 $x $to
}

# single-finger sizes from the generator: half width of the ringed cell, offset of its side stripe
proc half_width {l} {
    return [expr {0.98 + $l / 2.0}]
}

proc stripe {l} {
    return [expr {0.715 + $l / 2.0}]
}

# inverter with the PMOS above the NMOS, gate contacts facing each other; the PMOS ring top
# is at top and the NMOS ring bottom at bottom, so inverters of a row share their rails
proc inverter {name x top bottom pgen pw pl ngen nw nl} {
    global inv
    set yp [expr {$top - $pw / 2.0 - 0.655}]
    set yn [expr {$bottom + $nw / 2.0 + 0.63}]
    device ${name}p sky130_fd_pr__$pgen $x $yp w $pw l $pl nf 1 guard 1 topc 0
    device ${name}n sky130_fd_pr__$ngen $x $yn w $nw l $nl nf 1 guard 1 botc 0
    lassign [lindex [gates ${name}p bottom] 0] gx gpy
    lassign [lindex [gates ${name}n top] 0] gx gny
    wire metal1 0.23 $x $gpy $x $gny
    wire metal1 0.23 [sd_x ${name}p 0] [sd_y ${name}p 0] [sd_x ${name}p 0] $top
    wire metal1 0.23 [sd_x ${name}n 0] [sd_y ${name}n 0] [sd_x ${name}n 0] $bottom
    strap_tap ${name}p top
    strap_tap ${name}n bottom
    set dx [sd_x ${name}p 1]
    via1 $dx [sd_y ${name}p 1]
    via1 $dx [sd_y ${name}n 1]
    wire metal2 0.26 $dx [sd_y ${name}p 1] $dx [sd_y ${name}n 1]
    set inv($name,x) $x
    set inv($name,out) $dx
    set inv($name,p) [sd_y ${name}p 1]
    set inv($name,n) [sd_y ${name}n 1]
}

# output of inverter a to the gate of inverter b, along y between the gate contacts
proc link {a b y} {
    global inv
    set xa $inv($a,out)
    set xb $inv($b,x)
    if {$xa < $xb} {
        set xv [expr {$xb - 0.45}]
    } else {
        set xv [expr {$inv($b,out) + 0.45}]
    }
    wire metal2 0.26 $xa $y $xv $y
    via1 $xv $y
    rect metal1 [expr {$xv - 0.16}] [expr {$y - 0.16}] [expr {$xv + 0.16}] [expr {$y + 0.16}]
    wire metal1 0.23 $xv $y $xb $y
}

# a row of inverters, each given as {name pgen pw pl ngen nw nl}, from x to the right.
# Equal neighbours share the side of their rings, where the contacts then coincide. Unequal
# ones abut: their shared side would break licon spacing, and dropping its contacts with glc 0
# makes gencell regenerate a cell that other instances already use.
# Returns the bottom rail and the y between the gate contacts
proc inverter_row {cells x top} {
    set pw 0
    set nw 0
    foreach cell $cells {
        lassign $cell name pgen p pl ngen n nl
        set pw [expr {max($pw, $p)}]
        set nw [expr {max($nw, $n)}]
    }
    set bottom [expr {$top - $pw - $nw - 3.5}]
    set left $x
    set previous ""
    foreach cell $cells {
        lassign $cell name pgen p pl ngen n nl
        set size [lrange $cell 1 end]
        if {$previous eq ""} {
            set x [expr {$x + [half_width $pl]}]
        } elseif {$size eq $previous} {
            set x [expr {$x + 2 * [stripe $pl]}]
        } else {
            set x [expr {$x + [half_width [lindex $previous 2]] + [half_width $pl]}]
        }
        inverter $name $x $top $bottom $pgen $p $pl $ngen $n $nl
        set previous $size
    }
    set right [expr {$x + [half_width [lindex $previous 2]] - 0.3}]
    set left [expr {$left + 0.3}]
    wire metal1 0.29 $left $top $right $top
    wire metal1 0.29 $left $bottom $right $bottom
    return [list $bottom [expr {($top - $pw - 0.795 + $bottom + $nw + 0.75) / 2.0}]]
}

# via3 onto the end of a metal3 wire
proc via3_landed {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via3 $x $y
}

# two-input NAND in the inverter style: input a at x, b one shared ring side to the right.
# The NMOS stack runs out, a, mid, b, VSS from left to right, so mid is a short bridge
# and out is the left column, joined to the PMOS pair above by metal2 along the PMOS row
proc nand {name x top bottom} {
    global inv
    set xb [expr {$x + 2 * [stripe 0.15]}]
    set yp [expr {$top - 0.42 - 0.655}]
    set yn [expr {$bottom + 0.42 + 0.63}]
    foreach {side cx} [list a $x b $xb] {
        device ${name}${side}p sky130_fd_pr__pfet_01v8 $cx $yp w 0.84 l 0.15 nf 1 guard 1 topc 0
        device ${name}${side}n sky130_fd_pr__nfet_01v8 $cx $yn w 0.84 l 0.15 nf 1 guard 1 botc 0
        lassign [lindex [gates ${name}${side}p bottom] 0] gx gpy
        lassign [lindex [gates ${name}${side}n top] 0] gx gny
        wire metal1 0.23 $cx $gpy $cx $gny
        strap_tap ${name}${side}p top
        strap_tap ${name}${side}n bottom
    }
    set py [sd_y ${name}ap 0]
    set ny [sd_y ${name}an 0]
    wire metal1 0.23 [sd_x ${name}ap 1] $py [sd_x ${name}ap 1] $top
    wire metal1 0.23 [sd_x ${name}bp 0] $py [sd_x ${name}bp 0] $top
    wire metal1 0.23 [sd_x ${name}bn 1] $ny [sd_x ${name}bn 1] $bottom
    wire metal1 0.23 [sd_x ${name}an 1] $ny [sd_x ${name}bn 0] $ny
    set out [sd_x ${name}ap 0]
    via1 $out $py
    via1 $out $ny
    via1 [sd_x ${name}bp 1] $py
    wire metal2 0.26 $out $ny $out $py
    wire metal2 0.26 $out $py [sd_x ${name}bp 1] $py
    set inv($name,x) $x
    set inv($name,xb) $xb
    set inv($name,out) $out
    set inv($name,p) $py
    set inv($name,n) $ny
}
