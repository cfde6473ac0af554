# Column floorplan for small logic cells: generated cells stacked bottom up
# on the right, one Metal4 trunk a net in a channel on the left.  Every
# Metal3 bus of a placed cell is drawn on leftwards to its net's trunk and
# joined there by a via3, and every tap ring reaches its supply trunk on
# Metal2 through the gap below (or above) its cell.
#
# A cell entry is {cell pins}, where pins maps each Metal3 bus to its net and
# each ring pin (on Metal1) to the supply it is tied to.  The trunks of each
# matched pair of nets, and their buses, are drawn to the same length.

namespace eval stack {
    variable pitch 1.1
    variable trunk_width 0.4
    variable gap 4.0
    variable tab_offset 1.2
    variable via_cover 0.05
}

proc stack::trunk_x {net} {
    variable pitch
    variable order
    set index [lsearch -exact $order $net]
    if {$index < 0} {
        error "stack: net $net has no trunk"
    }
    return [expr {1.0 + $index * $pitch}]
}

proc stack::build {top entries net_order ports {matched {}}} {
    variable pitch
    variable trunk_width
    variable gap
    variable tab_offset
    variable via_cover
    variable taps
    variable order $net_order
    array unset taps

    set channel [expr {1.0 + [llength $order] * $pitch + 1.0}]

    # buses of a matched pair all start at the pair's leftmost trunk
    set reach [dict create]
    foreach net $order {
        dict set reach $net [stack::trunk_x $net]
    }
    foreach pair $matched {
        set left [tcl::mathfunc::min {*}[lmap net $pair {stack::trunk_x $net}]]
        foreach net $pair {
            dict set reach $net $left
        }
    }
    cellname create $top
    load $top

    set y $gap
    set right $channel
    foreach entry $entries {
        lassign $entry cell pins
        lassign [kohma::cell_size $cell] width height
        set placement [kohma::place $cell $channel $y]
        set right [expr {max($right, $channel + $width)}]

        set layers [dict create]
        foreach pin [kohma::pins $cell] {
            dict set layers [lindex $pin 0] [lindex $pin 1]
        }
        dict for {pin net} $pins {
            lassign [kohma::pin_box $placement $pin] x1 y1 x2 y2
            set x [stack::trunk_x $net]
            if {[dict get $layers $pin] eq "Metal1"} {
                # tab from the ring into the gap, Metal2 to the trunk
                set centre [expr {$x1 + 1.0}]
                if {$pin eq "BP"} {
                    set level [expr {$y + $height + $tab_offset}]
                    kohma::draw m1 [expr {$centre - 0.4}] $y1 [expr {$centre + 0.4}] [expr {$level + 0.4}]
                } else {
                    set level [expr {$y - $tab_offset}]
                    kohma::draw m1 [expr {$centre - 0.4}] [expr {$level - 0.4}] [expr {$centre + 0.4}] $y2
                }
                kohma::via_stack $centre $level 1 2
                kohma::draw m2 $x [expr {$level - 0.2}] $centre [expr {$level + 0.2}]
                kohma::via_stack $x $level 2 4
                lappend taps($net) [expr {$level - 0.4}] [expr {$level + 0.4}]
            } else {
                # bus drawn on to the trunk, via3 on it
                set level [expr {($y1 + $y2) / 2.0}]
                kohma::draw m3 [expr {[dict get $reach $net] - $trunk_width / 2.0}] $y1 $x1 $y2
                kohma::centred via3 $x $level [expr {$trunk_width - 2 * $via_cover}] 0.2
                lappend taps($net) [expr {$level - 0.15}] [expr {$level + 0.15}]
            }
        }
        set y [expr {$y + $height + $gap}]
    }
    set height [expr {ceil($y * 2) / 2.0}]
    set width [expr {ceil(($right + 1.0) * 2) / 2.0}]

    # the two trunks of a matched pair span the same height
    foreach pair $matched {
        set union {}
        foreach net $pair {
            lappend union {*}$taps($net)
        }
        foreach net $pair {
            set taps($net) [list [tcl::mathfunc::min {*}$union] [tcl::mathfunc::max {*}$union]]
        }
    }

    # trunks, ports to the top edge
    set pin_list {}
    foreach net $order {
        if {![info exists taps($net)]} {
            error "stack: net $net has no tap"
        }
        set x [stack::trunk_x $net]
        set low [tcl::mathfunc::min {*}$taps($net)]
        set high [tcl::mathfunc::max {*}$taps($net)]
        if {$net in $ports} {
            set high $height
            lappend pin_list [list $net m4 {*}[lmap value [list [expr {$x - $trunk_width / 2.0}] \
                [expr {$height - 0.5}] [expr {$x + $trunk_width / 2.0}] $height] {kohma::to_internal $value}]]
        }
        kohma::draw m4 [expr {$x - $trunk_width / 2.0}] $low [expr {$x + $trunk_width / 2.0}] $high
    }
    set ordered {}
    foreach name $ports {
        lappend ordered [lsearch -inline -index 0 $pin_list $name]
    }
    kohma::make_ports $ordered
    kohma::fixed_bbox [kohma::to_internal $width] [kohma::to_internal $height]
    kohma::save_cell $top build/mag
}
