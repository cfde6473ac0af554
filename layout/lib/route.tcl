# Wires, vias and pin look-ups for parent cells built from generated cells.
# Coordinates are in um, as for kohma::place.  Metal4 runs vertically and
# Metal5 horizontally over the cells, and via3 lands on a cell's Metal3 bus.

# Place a built cell mirrored left to right, lower-left corner at x y (um)
proc kohma::place_mirrored {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell h
    select clear
    return [list $cell $x $y mirrored]
}

# a pin of a placed cell as {x1 y1 x2 y2} in um of the parent
proc kohma::pin_box {placement name} {
    lassign $placement cell x y orientation
    foreach pin [kohma::pins $cell] {
        lassign $pin pin_name layer a b c d
        if {$pin_name ne $name} {
            continue
        }
        lassign [lmap value [list $a $b $c $d] {kohma::to_um $value}] a b c d
        if {$orientation eq "mirrored"} {
            set width [lindex [kohma::cell_size $cell] 0]
            lassign [list [expr {$width - $c}] [expr {$width - $a}]] a c
        }
        return [list [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
    }
    error "kohma: cell $cell has no pin $name"
}

proc kohma::bus_center {placement name} {
    lassign [kohma::pin_box $placement $name] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# one rectangle in um, corners in any order
proc kohma::draw {layer x1 y1 x2 y2} {
    set rect [lmap value [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {kohma::to_internal $value}]
    kohma::paint_shapes [list [list $layer {*}$rect]]
}

proc kohma::centred {layer x y width height} {
    kohma::draw $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Vertical Metal4 line at x joining buses of placed cells.  taps is a list
# of {placement bus}, each getting a via3; ends are further heights the line
# must reach, for a Metal5 crossing or a pin on the cell's edge.
proc kohma::trunk {x width taps {ends {}}} {
    set via_cover [kohma::rule_um via_cover]
    set via_height [kohma::rule_um via_height]
    set heights {}
    set vias {}
    foreach tap $taps {
        lassign $tap placement bus
        lassign [kohma::pin_box $placement $bus] x1 y1 x2 y2
        set left [expr {$x - $width / 2.0 + $via_cover}]
        set right [expr {$x + $width / 2.0 - $via_cover}]
        if {$left < $x1 + $via_cover - 1e-6 || $right > $x2 - $via_cover + 1e-6} {
            error "kohma: via3 at x $x is off the end of bus $bus of [lindex $placement 0]"
        }
        set y [expr {($y1 + $y2) / 2.0}]
        lappend heights [expr {$y - $via_height / 2.0 - $via_cover}] \
            [expr {$y + $via_height / 2.0 + $via_cover}]
        lappend vias $y
    }
    lappend heights {*}$ends
    kohma::draw m4 [expr {$x - $width / 2.0}] [tcl::mathfunc::min {*}$heights] \
        [expr {$x + $width / 2.0}] [tcl::mathfunc::max {*}$heights]
    foreach y $vias {
        kohma::centred via3 $x $y [expr {$width - 2 * $via_cover}] $via_height
    }
}

# Horizontal Metal5 line at y from x1 to x2, with a via4 down to Metal4 at
# each {x width} in drops
proc kohma::strap {y width x1 x2 {drops {}}} {
    set via_cover [kohma::rule_um via_cover]
    kohma::draw m5 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
    foreach drop $drops {
        lassign $drop x line
        kohma::centred m4 $x $y $line $width
        kohma::centred via4 $x $y [expr {$line - 2 * $via_cover}] [expr {$width - 2 * $via_cover}]
    }
}

# Via stack at x y below a placed cell, from its tap ring (port B, the
# bottom side) up to Metal4 or Metal5.  A Metal1 tab runs up to the ring.
proc kohma::ring_stack {placement x y {top 4}} {
    set pad [kohma::rule_um stack_pad]
    set cut [kohma::rule_um stack_cut]
    lassign [kohma::pin_box $placement B] x1 y1 x2 y2
    if {$x - $pad / 2 < $x1 || $x + $pad / 2 > $x2} {
        error "kohma: ring stack at x $x misses the ring of [lindex $placement 0]"
    }
    kohma::draw m1 [expr {$x - $pad / 2}] [expr {$y - $pad / 2}] [expr {$x + $pad / 2}] $y2
    for {set level 2} {$level <= $top} {incr level} {
        kohma::centred m$level $x $y $pad $pad
    }
    for {set level 1} {$level < $top} {incr level} {
        kohma::centred via$level $x $y $cut $cut
    }
}

# Metal1 bridge at y between the facing sides of two placed cells' rings
proc kohma::ring_bridge {left right y width} {
    lassign [kohma::pin_box $left B] a b c d
    set from [expr {$c - ($d - $b)}]
    lassign [kohma::pin_box $right B] a b c d
    set to [expr {$a + ($d - $b)}]
    kohma::draw m1 $from [expr {$y - $width / 2.0}] $to [expr {$y + $width / 2.0}]
}

# x centre of a placed cell's vertical pin column
proc kohma::column_x {placement name} {
    lassign [kohma::pin_box $placement $name] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

# small via between Metal2 and Metal3
proc kohma::via2_at {x y} {
    kohma::centred m2 $x $y 0.4 0.4
    kohma::centred m3 $x $y 0.4 0.4
    kohma::centred via2 $x $y 0.3 0.3
}

# stacked vias, from metal layer `from` up to `to`
proc kohma::via_stack {x y from to} {
    set pad [kohma::rule_um stack_pad]
    set cut [kohma::rule_um stack_cut]
    for {set layer $from} {$layer <= $to} {incr layer} {
        kohma::centred m$layer $x $y $pad $pad
    }
    for {set layer $from} {$layer < $to} {incr layer} {
        kohma::centred via$layer $x $y $cut $cut
    }
}
