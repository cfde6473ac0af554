# Resonator: the input branches, A integrator, Cb branch and B integrator in
# one row, with the Ca branch above the A integrator.  Nets run on Metal5
# tracks in three channels (below the row, between the row and Ca, above
# Ca) and on Metal4 risers in the gaps between cells.  Every subcell is
# placed from its measured size.

namespace eval kohma {
    variable resonator_pitch 1.6
    variable riser_pitch 1.3
}

proc kohma::res_riser {x y1 y2} {
    kohma::draw m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# A pin on a cell's left or right edge, on Metal3 or Metal5, brought
# sideways to a riser at x.  Returns the pin's centre height.
proc kohma::res_side {placement pin x} {
    lassign [kohma::pin_box $placement $pin] x1 y1 x2 y2
    set layer [kohma::magic_layer [lindex [lsearch -inline -index 0 [kohma::pins [lindex $placement 0]] $pin] 1]]
    set y [expr {($y1 + $y2) / 2.0}]
    set half [expr {max(($y2 - $y1) / 2.0, 0.15)}]
    kohma::draw $layer [expr {min($x, $x1)}] [expr {$y - $half}] [expr {max($x, $x2)}] [expr {$y + $half}]
    if {$layer eq "m5"} {
        kohma::via_stack $x $y 4 5
    } else {
        kohma::via_stack $x $y [string index $layer 1] 4
    }
    return $y
}

# Metal4 pin on a cell's top or bottom edge, drawn on to height y
proc kohma::res_vertical {placement pin y} {
    lassign [kohma::pin_box $placement $pin] x1 y1 x2 y2
    if {$y > $y2} {
        kohma::draw m4 $x1 $y2 $x2 $y
    } else {
        kohma::draw m4 $x1 $y $x2 $y1
    }
    return [expr {($x1 + $x2) / 2.0}]
}

proc kohma::res_tap {net x} {
    upvar taps taps
    lappend taps($net) $x
}

# Metal4 shield on VSS between a summing node's risers and a neighbouring
# integrator's output risers, tied to the middle channel's VSS track.  Without it the
# two risers couple 2 to 5 fF, a continuous path from one integrator's output
# into the other's summing node that makes the ringing grow.
proc kohma::res_shield {x y1 y2} {
    upvar taps taps
    kohma::res_riser $x $y1 $y2
    lappend taps(middle,VSS) $x
}

# number: 1 or 2; inputs: resonator 1 has branch_in1, resonator 2 branch_d2 and branch_c2
proc kohma::resonator {cell number} {
    variable resonator_pitch
    variable riser_pitch
    set integrator_a integrator_a
    set integrator_b integrator_b
    set branch_b branch_b
    set branch_a branch_a$number
    foreach name [list $integrator_a $integrator_b $branch_b $branch_a branch_in1 branch_c2 branch_d2] {
        lassign [kohma::cell_size $name] width($name) height($name)
    }
    if {$number == 1} {
        set a_phases {PS PHI1 PSE PHI1E PSB PHI1B PT PHI2E}
        set b_phases {PS PHI2 PSE PHI2E PSB PHI2B PT PHI1E}
    } else {
        set a_phases {PS PHI2 PSE PHI2E PSB PHI2B PT PHI1E}
        set b_phases {PS PHI1 PSE PHI1E PSB PHI1B PT PHI2E}
    }

    # channel tracks
    set bottom_nets {OUTAP OUTAN OUTBP OUTBN IBIASA}
    set middle_nets {SAP SAN SBP SBN AVDD VSS VCM PHI1 PHI1E PHI1B PHI2 PHI2E PHI2B}
    set top_nets {VSS VCM PT PSE PS AVDD PSB}
    set row_y [expr {1.0 + [llength $bottom_nets] * $resonator_pitch + 1.0}]
    set index 0
    foreach net $bottom_nets {
        set level(bottom,$net) [expr {1.0 + $index * $resonator_pitch}]
        incr index
    }

    # row: input branches, A, Cb, B
    set left 5.0
    set gap_inputs 8.3
    set gap_a 13.3
    set gap_b 11.3
    set gap_out 8.0
    set row_height [expr {max($height($integrator_a), $height($integrator_b), $height($branch_b))}]

    cellname create $cell
    load $cell

    set x $left
    if {$number == 1} {
        set input(in1) [kohma::place branch_in1 $x $row_y]
        set x [expr {$x + $width(branch_in1) + $gap_a}]
    } else {
        set input(d2) [kohma::place branch_d2 $x $row_y]
        set x [expr {$x + $width(branch_d2) + $gap_inputs}]
        set input(c2) [kohma::place branch_c2 $x $row_y]
        set x [expr {$x + $width(branch_c2) + $gap_a}]
    }
    set a_x $x
    set a [kohma::place $integrator_a $a_x $row_y]
    set x [expr {$x + $width($integrator_a) + $gap_b}]
    set cb_x $x
    set cb [kohma::place $branch_b $cb_x $row_y]
    set x [expr {$x + $width($branch_b) + $gap_out}]
    set b_x $x
    set b [kohma::place $integrator_b $b_x $row_y]
    set width_all [expr {max($x + $width($integrator_b), $a_x + $width($branch_a)) + 2.0}]

    set middle_y [expr {$row_y + $row_height + 2.0}]
    set index 0
    foreach net $middle_nets {
        set level(middle,$net) [expr {$middle_y + 1.0 + $index * $resonator_pitch}]
        incr index
    }
    set ca_y [expr {$middle_y + 2.0 + [llength $middle_nets] * $resonator_pitch + 1.0}]
    set ca [kohma::place $branch_a $a_x $ca_y]
    set top_y [expr {$ca_y + $height($branch_a) + 2.0}]
    set index 0
    foreach net $top_nets {
        set level(top,$net) [expr {$top_y + 1.0 + $index * $resonator_pitch}]
        incr index
    }
    set height_all [expr {ceil(($top_y + 2.0 + [llength $top_nets] * $resonator_pitch) * 2) / 2.0}]

    # A integrator, left side: supplies up, OUTN down
    set riser [expr {$a_x - 1.5}]
    foreach pin {VSS VCM OUTN AVDD} {
        set y [kohma::res_side $a $pin $riser]
        if {$pin eq "OUTN"} {
            kohma::res_riser $riser $level(bottom,OUTAN) $y
            kohma::res_tap bottom,OUTAN $riser
        } else {
            kohma::res_riser $riser $y $level(middle,$pin)
            kohma::res_tap middle,$pin $riser
        }
        set riser [expr {$riser - $riser_pitch}]
    }

    # Ca, left side: summing nodes down to the middle channel, a VSS shield,
    # inputs to the bottom one
    set ca_top [lindex [kohma::pin_box $ca VINN] 3]
    foreach pin {SUMP SUMN VINP VINN} {
        set ca_top [expr {max($ca_top, [lindex [kohma::pin_box $ca $pin] 3])}]
    }
    foreach pin {SUMP SUMN SHIELD VINP VINN} net {SAP SAN VSS OUTBP OUTBN} {
        if {$pin eq "SHIELD"} {
            kohma::res_shield $riser [expr {$level(middle,SAP) - 0.4}] [expr {$ca_top + 0.5}]
        } else {
            set y [kohma::res_side $ca $pin $riser]
            set channel [expr {$pin in {SUMP SUMN} ? "middle" : "bottom"}]
            kohma::res_riser $riser $level($channel,$net) $y
            kohma::res_tap $channel,$net $riser
        }
        set riser [expr {$riser - $riser_pitch}]
    }

    # Ca, top: switch trunks up to the top channel and over to risers on
    # its left, down to the middle channel; the trim codes are ports
    set riser [expr {$a_x - 14.0}]
    foreach net $top_nets {
        set x [kohma::res_vertical $ca $net $level(top,$net)]
        set phase [expr {[dict exists $a_phases $net] ? [dict get $a_phases $net] : $net}]
        kohma::via_stack $x $level(top,$net) 4 5
        kohma::via_stack $riser $level(top,$net) 4 5
        kohma::draw m5 [expr {$riser - 0.4}] [expr {$level(top,$net) - 0.4}] \
            [expr {$x + 0.4}] [expr {$level(top,$net) + 0.4}]
        kohma::res_riser $riser $level(middle,$phase) $level(top,$net)
        kohma::res_tap middle,$phase $riser
        set riser [expr {$riser - $riser_pitch}]
    }
    set pins {}
    foreach k {0 1 2 3 4} {
        foreach {pin port} [list CODE$k TRIM$k CODEB$k TRIMB$k] {
            set x [kohma::res_vertical $ca $pin $height_all]
            lappend pins [list $port m4 [expr {$x - 0.2}] [expr {$height_all - 0.5}] [expr {$x + 0.2}] $height_all]
        }
    }

    # A integrator, top: summing nodes; right: bias down to the bottom channel
    foreach pin {SUMP SUMN} net {SAP SAN} {
        kohma::res_tap middle,$net [kohma::res_vertical $a $pin $level(middle,$net)]
    }
    set riser [expr {$a_x + $width($integrator_a) + 1.5}]
    set y [kohma::res_side $a IBIAS $riser]
    kohma::res_riser $riser $level(bottom,IBIASA) $y
    kohma::res_tap bottom,IBIASA $riser
    kohma::res_tap bottom,OUTAP [kohma::res_vertical $a OUTP $level(bottom,OUTAP)]

    # Cb branch: inputs from the bottom channel, summing nodes up (crossed into B)
    set riser [expr {$cb_x - 1.5}]
    foreach pin {VINN VINP} net {OUTAN OUTAP} {
        set y [kohma::res_side $cb $pin $riser]
        kohma::res_riser $riser $level(bottom,$net) $y
        kohma::res_tap bottom,$net $riser
        set riser [expr {$riser - $riser_pitch}]
    }
    kohma::res_shield $riser $row_y $level(middle,VSS)
    set riser [expr {$riser - $riser_pitch}]
    foreach pin {SUMP SUMN} net {SBN SBP} {
        set y [kohma::res_side $cb $pin $riser]
        kohma::res_riser $riser $y $level(middle,$net)
        kohma::res_tap middle,$net $riser
        set riser [expr {$riser - $riser_pitch}]
    }
    foreach {pin net} [list VSS VSS VCM VCM AVDD AVDD {*}$b_phases] {
        kohma::res_tap middle,$net [kohma::res_vertical $cb $pin $level(middle,$net)]
    }

    # B integrator: supplies up and OUTN down on its left, summing nodes on top, OUTP down
    set riser [expr {$b_x - 1.5}]
    foreach pin {VSS VCM OUTN AVDD} {
        set y [kohma::res_side $b $pin $riser]
        if {$pin eq "OUTN"} {
            kohma::res_riser $riser $level(bottom,OUTBN) $y
            kohma::res_tap bottom,OUTBN $riser
        } else {
            kohma::res_riser $riser $y $level(middle,$pin)
            kohma::res_tap middle,$pin $riser
        }
        set riser [expr {$riser - $riser_pitch}]
    }
    foreach pin {SUMP SUMN} net {SBP SBN} {
        kohma::res_tap middle,$net [kohma::res_vertical $b $pin $level(middle,$net)]
    }
    kohma::res_tap bottom,OUTBP [kohma::res_vertical $b OUTP $level(bottom,OUTBP)]
    lassign [kohma::pin_box $b IBIAS] x1 y1 x2 y2
    kohma::draw m5 $x2 $y1 $width_all $y2
    lappend pins [list IBIASB m5 [expr {$width_all - 0.5}] $y1 $width_all $y2]

    # input branches: summing nodes on their left edge up to the middle channel
    if {$number == 1} {
        set branch $input(in1)
        set riser [expr {$left - 3.5}]
        foreach pin {SUMP SUMN} net {SAN SAP} {
            set y [kohma::res_side $branch $pin $riser]
            kohma::res_riser $riser $y $level(middle,$net)
            kohma::res_tap middle,$net $riser
            set riser [expr {$riser + $riser_pitch}]
        }
        foreach pin {VINP VINN} {
            lassign [kohma::pin_box $branch $pin] x1 y1 x2 y2
            kohma::draw m3 0 $y1 $x1 $y2
            lappend pins [list $pin m3 0 $y1 0.5 $y2]
        }
        set trunks [list VSS VSS VCM VCM AVDD AVDD {*}$a_phases]
        set bottom_plates $branch
    } else {
        set branch $input(d2)
        set riser [expr {$left - 3.5}]
        foreach pin {SUMP SUMN} net {SAN SAP} {
            set y [kohma::res_side $branch $pin $riser]
            kohma::res_riser $riser $y $level(middle,$net)
            kohma::res_tap middle,$net $riser
            set riser [expr {$riser + $riser_pitch}]
        }
        foreach {pin net} [list VSS VSS VCM VCM PSE [dict get $a_phases PSE] PT [dict get $a_phases PT]] {
            kohma::res_tap middle,$net [kohma::res_vertical $branch $pin $level(middle,$net)]
        }
        set bottom_plates $branch
        set branch $input(c2)
        set riser [expr {[lindex $branch 1] - 6.6}]
        foreach pin {SUMP SUMN} net {SAN SAP} {
            set y [kohma::res_side $branch $pin $riser]
            kohma::res_riser $riser $y $level(middle,$net)
            kohma::res_tap middle,$net $riser
            set riser [expr {$riser + $riser_pitch}]
        }
        kohma::res_shield $riser $row_y $level(middle,VSS)
        set riser [expr {$riser + $riser_pitch}]
        foreach pin {VINP VINN} {
            set y [kohma::res_side $branch $pin $riser]
            kohma::res_riser $riser $y $height_all
            lappend pins [list $pin m4 [expr {$riser - 0.2}] [expr {$height_all - 0.5}] \
                [expr {$riser + 0.2}] $height_all]
            set riser [expr {$riser + $riser_pitch}]
        }
        set trunks [list VSS VSS VCM VCM AVDD AVDD {*}$a_phases]
    }
    foreach {pin net} $trunks {
        kohma::res_tap middle,$net [kohma::res_vertical $branch $pin $level(middle,$net)]
    }
    foreach pin {BOTP BOTN} port {DACP DACN} {
        lassign [kohma::pin_box $bottom_plates $pin] x1 y1 x2 y2
        kohma::draw m3 $x1 $y2 $x2 $height_all
        lappend pins [list $port m3 $x1 [expr {$height_all - 0.5}] $x2 $height_all]
    }

    # tracks: middle ones and the outputs run out to the cell's edges as ports
    foreach net $middle_nets {
        set xs $taps(middle,$net)
        if {$net ni {SAP SAN SBP SBN}} {
            lappend xs 0.4
            lappend pins [list $net m5 0 [expr {$level(middle,$net) - 0.4}] 0.5 [expr {$level(middle,$net) + 0.4}]]
        }
        kohma::res_track $level(middle,$net) $xs $taps(middle,$net)
    }
    foreach net $bottom_nets {
        set xs [list {*}$taps(bottom,$net) [expr {$width_all - 0.4}]]
        kohma::res_track $level(bottom,$net) $xs $taps(bottom,$net)
        lappend pins [list $net m5 [expr {$width_all - 0.5}] [expr {$level(bottom,$net) - 0.4}] \
            $width_all [expr {$level(bottom,$net) + 0.4}]]
    }

    # ports in the schematic's order
    set order {AVDD VSS VCM IBIASA IBIASB VINP VINN DACP DACN PHI1 PHI1E PHI1B PHI2 PHI2E PHI2B}
    foreach k {0 1 2 3 4} {
        lappend order TRIM$k
    }
    foreach k {0 1 2 3 4} {
        lappend order TRIMB$k
    }
    lappend order OUTAP OUTAN OUTBP OUTBN
    set pin_list {}
    foreach name $order {
        set pin [lsearch -inline -index 0 $pins $name]
        if {$pin eq ""} {
            error "kohma: resonator $cell has no pin $name"
        }
        lassign $pin name layer x1 y1 x2 y2
        lappend pin_list [list $name $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {kohma::to_internal $value}]]
    }
    kohma::make_ports $pin_list
    kohma::fixed_bbox [kohma::to_internal $width_all] [kohma::to_internal $height_all]
    kohma::save_cell $cell build/mag
}

# Metal5 track at y over the span of xs, with a via stack at each riser in vias
proc kohma::res_track {y xs vias} {
    foreach x $vias {
        kohma::via_stack $x $y 4 5
    }
    kohma::draw m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - 0.4}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + 0.4}]
}
