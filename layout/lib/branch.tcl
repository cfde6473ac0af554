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
# schematic's port order; extra: a command that adds parts on the right and
# returns the new height and width, its edge pins and the x of its DUM
# columns; unit: side of the capacitor unit in um.
proc kohma::sampling_branch {cell units switches top_columns ports {extra {}} {unit 4.03}} {
    variable branch_tracks
    set array ${cell}_caps
    set tgate ${cell}_tgate
    set nmos ${cell}_nmos
    kohma::build $array cap_array [list unit $unit groups [list $units $units]]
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

    # more capacitors on the right, which may raise the cell and add ports
    set extra_dummies {}
    if {$extra ne ""} {
        set added [{*}$extra $caps $height [array get track]]
        set height [dict get $added height]
        set width [dict get $added width]
        foreach {name pin} [dict get $added pins] {
            set edge_pin($name) $pin
        }
        set extra_dummies [dict get $added dummies]
    }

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

    # VSS on Metal2 along the bottom to the dummies of every array.  The
    # squares' DUM buses are tied here too, because a floating one coupled 2
    # to 7 fF into the plates of both sides, and a riser of its own would sit
    # too close to B1's via stack (M3.b).
    kohma::via_stack $track(VSS) $rail_vss 2 4
    set dummies [concat [kohma::column_x $caps DUM] $extra_dummies]
    kohma::draw m2 $track(VSS) [expr {$rail_vss - 0.3}] [tcl::mathfunc::max {*}$dummies] [expr {$rail_vss + 0.3}]
    foreach dummy $dummies {
        kohma::via2_at $dummy $rail_vss
    }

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

# The odd square of each side right of the main array: a two-group
# cap_array of one square each, at the foot of the cell
proc kohma::branch_square {cell side caps gap} {
    set part ${cell}_square
    kohma::build $part cap_array [list unit $side groups {1 1} dummies 0]
    load $cell
    lassign $caps array_cell array_x array_y
    lassign [kohma::cell_size $array_cell] array_width array_height
    return [kohma::place $part [expr {$array_x + $array_width + $gap}] 0]
}

# Metal3 risers from the plate columns of each array up to their tracks
proc kohma::branch_plate_risers {placements level_name taps_name} {
    upvar $level_name level $taps_name taps
    foreach net {TOPP BOTP TOPN BOTN} column {T0 B0 T1 B1} {
        foreach placement $placements {
            lassign [kohma::pin_box $placement $column] x1 y1 x2 y2
            kohma::draw m3 $x1 $y2 $x2 $level($net)
            lappend taps($net) [list [expr {($x1 + $x2) / 2.0}] 3]
        }
    }
}

# Metal5 tracks, with a via stack on every riser
proc kohma::branch_tracks {nets level_name taps_name} {
    upvar $level_name level $taps_name taps
    foreach net $nets {
        set xs {}
        foreach tap $taps($net) {
            lassign $tap x layer
            kohma::via_stack $x $level($net) $layer 5
            lappend xs $x
        }
        kohma::draw m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$level($net) - 0.4}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$level($net) + 0.4}]
    }
}

# Square of Cin1 and Cc2.  The plate tracks run above both arrays and below
# the top of the switch column, so the cell only grows to the right.
proc kohma::square_branch_extra {cell side caps height tracks} {
    set square [kohma::branch_square $cell $side $caps 4.0]
    lassign [kohma::cell_size [lindex $square 0]] part_width part_height
    lassign [kohma::cell_size [lindex $caps 0]] array_width array_height

    set nets {TOPP TOPN BOTP BOTN}
    set base [expr {max($part_height, $array_height) + 2.0}]
    set index 0
    foreach net $nets {
        set level($net) [expr {$base + 1.0 + $index * 1.6}]
        set taps($net) {}
        incr index
    }
    set top [expr {ceil(($level([lindex $nets end]) + 1.5) * 2) / 2.0}]

    kohma::branch_plate_risers [list $caps $square] level taps
    kohma::branch_tracks $nets level taps
    return [dict create height [expr {max($height, $top)}] \
        width [expr {[lindex $square 1] + $part_width}] pins {} \
        dummies [list [kohma::column_x $square DUM]]]
}

# Ca's extra parts right of its main array: the odd square of each side
# (a two-group cap_array of one square each) and the two trim arrays.  The
# parts are joined by Metal5 tracks in a channel above them, with Metal3 and
# Metal4 risers.  Each trim array's code, VSS and VCM pins come up in a
# channel on its left, and trim P's code risers go on to the top edge as
# ports.
proc kohma::trim_branch_extra {cell side caps height tracks} {
    set square [kohma::branch_square $cell $side $caps 4.0]
    lassign $square part part_x
    lassign [kohma::cell_size $part] part_width part_height
    lassign [kohma::cell_size trim_array] trim_width trim_height
    lassign [kohma::cell_size [lindex $caps 0]] array_width array_height

    set channel 16.0
    set trim_p_x [expr {$part_x + $part_width + $channel}]
    set trim(P) [kohma::place trim_array $trim_p_x 0]
    set trim_n_x [expr {$trim_p_x + $trim_width + $channel}]
    set trim(N) [kohma::place trim_array $trim_n_x 0]
    set width [expr {$trim_n_x + $trim_width}]

    # Metal5 tracks above everything
    set codes {}
    foreach k {0 1 2 3 4} {
        lappend codes CODE$k
    }
    foreach k {0 1 2 3 4} {
        lappend codes CODEB$k
    }
    set nets [list TOPP TOPN BOTP BOTN VCM VSS {*}$codes]
    set base [expr {max($height, $trim_height, $part_height, $array_height) + 2.0}]
    set pitch 1.6
    set index 0
    foreach net $nets {
        set level($net) [expr {$base + 1.0 + $index * $pitch}]
        set taps($net) {}
        incr index
    }
    set top [expr {ceil(($level([lindex $nets end]) + 1.5) * 2) / 2.0}]

    kohma::branch_plate_risers [list $caps $square] level taps

    # trim tops (Metal3) and bottom-plate and VCM pins (Metal4) straight up
    foreach side {P N} {
        lassign [kohma::pin_box $trim($side) TOP] x1 y1 x2 y2
        kohma::draw m3 $x1 $y2 $x2 $level(TOP$side)
        lappend taps(TOP$side) [list [expr {($x1 + $x2) / 2.0}] 3]
        foreach pin {BP VCM} net [list BOT$side VCM] {
            lassign [kohma::pin_box $trim($side) $pin] x1 y1 x2 y2
            kohma::draw m4 $x1 $y2 $x2 $level($net)
            lappend taps($net) [list [expr {($x1 + $x2) / 2.0}] 4]
        }
    }

    # VSS and VCM trunks of the switch column
    lappend taps(VCM) [list [dict get $tracks VCM] 4]
    lappend taps(VSS) [list [dict get $tracks VSS] 4]

    # left-edge pins of each trim array into its channel, then up on Metal4
    set pins {}
    foreach side {P N} {
        lassign $trim($side) name trim_x trim_y
        set index 0
        foreach net [list VSS {*}$codes] {
            set x [expr {$trim_x - 1.5 - $index * 1.3}]
            lassign [kohma::pin_box $trim($side) $net] x1 y1 x2 y2
            set y [expr {($y1 + $y2) / 2.0}]
            if {$net eq "VSS"} {
                kohma::draw m2 $x [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
                kohma::via_stack $x $y 2 4
            } else {
                kohma::draw m3 $x $y1 $x2 $y2
                kohma::via_stack $x $y 3 4
            }
            set reach [expr {$side eq "P" && $net ne "VSS" ? $top : $level($net)}]
            kohma::draw m4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $reach
            lappend taps($net) [list $x 4]
            if {$side eq "P" && $net ne "VSS"} {
                lappend pins $net [list m4 [expr {$x - 0.2}] [expr {$top - 0.5}] [expr {$x + 0.2}] $top]
            }
            incr index
        }
    }

    kohma::branch_tracks $nets level taps
    return [dict create height $top width $width pins $pins dummies [list [kohma::column_x $square DUM]]]
}
