# Sampling branch: a two-group cap_array with one column of switches on its
# left, as in layout/cells/branch_b.tcl.  The resonators' input branches are
# drawn by this proc.  Switch plate sides run on Metal2 to their capacitor
# column, gates and VCM are picked up by Metal4 trunks over the switch column,
# and nets that leave on the left edge are the switches' own Metal3 buses.

namespace eval kohma {
    # Metal4 trunk x (um) over the switch column, all ending on the top edge
    variable branch_tracks {VSS 1.5 VCM 2.6 PT 3.7 PSE 4.8 PS 5.9 AVDD 7.0 PSB 8.1}
}

# body tie: a via stack beside the ring's tap side, with a Metal1 tab onto it
proc kohma::branch_body_stack {placement pin x side} {
    lassign [kohma::pin_box $placement $pin] x1 y1 x2 y2
    if {$side eq "below"} {
        set y [expr {$y1 - 1.45}]
        kohma::draw m1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] $y2
    } else {
        set y [expr {$y2 + 1.45}]
        kohma::draw m1 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    kohma::via_stack $x $y 1 4
    return $y
}

# cell: name of the branch; units: capacitors per side; switches: rows of
# {name kind column net gate pgate} from the bottom up, where net VCM goes to
# its trunk and any other net leaves on the left edge; top_columns: array
# columns drawn up to the top edge as ports, {port column ...}; ports: the
# schematic's port order.
proc kohma::sampling_branch {cell units switches top_columns ports} {
    variable branch_tracks
    set array ${cell}_caps
    set tgate ${cell}_tgate
    set nmos ${cell}_nmos
    kohma::build $array cap_array [list unit 4.03 groups [list $units $units]]
    lassign [kohma::cell_size $array] array_width array_height
    set kinds [lsort -unique [lmap {name kind column net gate pgate} $switches {set kind}]]
    foreach kind $kinds {
        kohma::build [set $kind] switch [list type $kind w 2.0 l 0.45 fingers 4]
        lassign [kohma::cell_size [set $kind]] size($kind,width) size($kind,height)
    }

    # a transmission gate sits 1 um left of the nmos switches so that both kinds of ring line up
    set switch_x 1.0
    set switch_y0 3.5
    set switch_gap 3.0
    set nmos_width [expr {[info exists size(nmos,width)] ? $size(nmos,width) : $size(tgate,width) - 1.0}]
    set drop [expr {$switch_x + $nmos_width + 1.4}]
    set array_x [expr {$drop + 1.6}]
    set rail_vss 1.0

    # trunks of the nets present
    set nets {VSS VCM PT PSE}
    if {"tgate" in $kinds} {
        lappend nets PS AVDD PSB
    }
    foreach net $nets {
        set track($net) [dict get $branch_tracks $net]
    }

    cellname create $cell
    load $cell
    set caps [kohma::place $array $array_x 0]

    set y $switch_y0
    foreach net {VCM PT PSE PS PSB} {
        set taps($net) {}
    }
    set avdd_heights {}
    set top_y 0
    foreach {name kind column net gate pgate} $switches {
        if {$kind eq "tgate"} {
            set placement [kohma::place $tgate [expr {$switch_x - 1.0}] $y]
        } else {
            set placement [kohma::place $nmos $switch_x $y]
        }
        set top [expr {$y + $size($kind,height)}]

        # plate side out to its capacitor column on Metal2
        set a [kohma::bus_center $placement A]
        lassign [kohma::pin_box $placement A] x1 y1 x2 y2
        kohma::draw m3 $x2 [expr {$a - 0.13}] [expr {$drop + 0.2}] [expr {$a + 0.13}]
        kohma::via2_at $drop $a
        set x [kohma::column_x $caps $column]
        lassign [kohma::pin_box $caps $column] x1 y1 x2 y2
        if {$a + 0.2 > $y2} {
            kohma::draw m3 $x1 $y2 $x2 [expr {$a + 0.2}]
        }
        kohma::draw m2 $drop [expr {$a - 0.15}] $x [expr {$a + 0.15}]
        kohma::via2_at $x $a

        # input or summing-node side out to the left edge, VCM to its trunk
        if {$net eq "VCM"} {
            lappend taps(VCM) [list $placement B]
        } else {
            lassign [kohma::pin_box $placement B] x1 y1 x2 y2
            if {$x1 > 0} {
                kohma::draw m3 0 $y1 $x1 $y2
            }
            set edge_pin($net) [list m3 0 $y1 0.5 $y2]
        }

        lappend taps($gate) [list $placement G]
        if {$pgate ne ""} {
            lappend taps($pgate) [list $placement GB]
            lappend avdd_heights [kohma::branch_body_stack $placement BP $track(AVDD) above]
        }
        kohma::branch_body_stack $placement BN $track(VSS) below
        set top_y $top
        set y [expr {$top + $switch_gap}]
    }
    set column_top [expr {$top_y + 1.5}]
    if {[llength $avdd_heights]} {
        set column_top [expr {max($column_top, [tcl::mathfunc::max {*}$avdd_heights] + 1.5)}]
    }
    set height [expr {max($array_height, $column_top)}]
    set height [expr {ceil($height * 2) / 2.0}]
    set width [expr {$array_x + $array_width}]

    foreach net {VCM PT PSE PS PSB} {
        if {[info exists track($net)]} {
            kohma::trunk $track($net) 0.4 $taps($net) [list $height]
        }
    }
    kohma::draw m4 [expr {$track(VSS) - 0.2}] $rail_vss [expr {$track(VSS) + 0.2}] $height
    if {[info exists track(AVDD)]} {
        kohma::draw m4 [expr {$track(AVDD) - 0.2}] [tcl::mathfunc::min {*}$avdd_heights] \
            [expr {$track(AVDD) + 0.2}] $height
    }

    # VSS on Metal2 along the bottom to the array's dummies
    kohma::via_stack $track(VSS) $rail_vss 2 4
    set dummy [kohma::column_x $caps DUM]
    kohma::draw m2 $track(VSS) [expr {$rail_vss - 0.3}] $dummy [expr {$rail_vss + 0.3}]
    kohma::via2_at $dummy $rail_vss

    # array columns drawn up to the top edge as ports
    foreach {port column} $top_columns {
        lassign [kohma::pin_box $caps $column] x1 y1 x2 y2
        if {$y2 < $height} {
            kohma::draw m3 $x1 $y2 $x2 $height
        }
        set edge_pin($port) [list m3 $x1 [expr {$height - 0.5}] $x2 $height]
    }

    # ports on the cell's edges, in the schematic's order
    set pin_list {}
    foreach name $ports {
        if {[info exists edge_pin($name)]} {
            lassign $edge_pin($name) layer x1 y1 x2 y2
        } else {
            lassign [list m4 [expr {$track($name) - 0.2}] [expr {$height - 0.5}] \
                [expr {$track($name) + 0.2}] $height] layer x1 y1 x2 y2
        }
        lappend pin_list [list $name $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {kohma::to_internal $value}]]
    }
    kohma::make_ports $pin_list
    kohma::fixed_bbox [kohma::to_internal $width] [kohma::to_internal $height]
    kohma::save_cell $cell build/mag
}
