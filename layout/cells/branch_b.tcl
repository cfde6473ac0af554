# Sampling branch of resonator 1's B stage: two 16-unit capacitors and their eight switches

set array branch_b_caps
set tgate branch_b_tgate
set nmos branch_b_nmos
kohma::build $array cap_array {unit 4.03 groups {16 16}}
kohma::build $tgate switch {type tgate w 2.0 l 0.45 fingers 4}
kohma::build $nmos switch {type nmos w 2.0 l 0.45 fingers 4}
lassign [kohma::cell_size $array] array_width array_height
lassign [kohma::cell_size $tgate] tgate_width tgate_height
lassign [kohma::cell_size $nmos] nmos_width nmos_height

# Floorplan: one switch column left of the array, nmos switches bottom up,
# then the two input gates.  A transmission gate sits 1 um left of the nmos
# switches so that both kinds of ring line up.
set switch_x 1.0
set switch_y0 3.5
set switch_gap 3.0
set drop [expr {$switch_x + $nmos_width + 1.4}]
set array_x [expr {$drop + 1.6}]

# Metal4 trunks over the switch column, ports on the top edge
set track(VSS) 1.5
set track(VCM) 2.6
set track(PT) 3.7
set track(PSE) 4.8
set track(PS) 5.9
set track(AVDD) 7.0
set track(PSB) 8.1
set rail(vss) 1.0

# body tie: a kohma::via_stack beside the ring's tap side, with a Metal1 tab onto it
proc body_stack {placement pin x side} {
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

cellname create branch_b
load branch_b

set caps [kohma::place $array $array_x 0]

# name, kind, capacitor column on side A, net on side B, gate, pmos gate
set switches {
    STSP nmos T0 SUMP PT  {}
    STSN nmos T1 SUMN PT  {}
    STVP nmos T0 VCM  PSE {}
    STVN nmos T1 VCM  PSE {}
    SBP  nmos B0 VCM  PT  {}
    SBN  nmos B1 VCM  PT  {}
    SIP  tgate B0 VINP PS PSB
    SIN  tgate B1 VINN PS PSB
}

set y $switch_y0
set taps(VCM) {}
foreach gate {PT PSE PS PSB} {
    set taps($gate) {}
}
set vss_heights [list $rail(vss)]
set avdd_heights {}
foreach {name kind column net gate pgate} $switches {
    if {$kind eq "tgate"} {
        set placement [kohma::place $tgate [expr {$switch_x - 1.0}] $y]
        set top [expr {$y + $tgate_height}]
    } else {
        set placement [kohma::place $nmos $switch_x $y]
        set top [expr {$y + $nmos_height}]
    }

    # plate side out to its capacitor column on Metal2
    set a [kohma::bus_center $placement A]
    lassign [kohma::pin_box $placement A] x1 y1 x2 y2
    kohma::draw m3 $x2 [expr {$a - 0.13}] [expr {$drop + 0.2}] [expr {$a + 0.13}]
    kohma::via2_at $drop $a
    set x [kohma::column_x $caps $column]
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
        lappend avdd_heights [body_stack $placement BP $track(AVDD) above]
    }
    lappend vss_heights [body_stack $placement BN $track(VSS) below]
    set y [expr {$top + $switch_gap}]
}
set height [expr {max($array_height, [tcl::mathfunc::max {*}$avdd_heights] + 1.5)}]
set height [expr {ceil($height * 2) / 2.0}]
set width [expr {$array_x + $array_width}]

foreach net {VCM PT PSE PS PSB} {
    kohma::trunk $track($net) 0.4 $taps($net) [list $height]
}
kohma::draw m4 [expr {$track(VSS) - 0.2}] $rail(vss) [expr {$track(VSS) + 0.2}] $height
kohma::draw m4 [expr {$track(AVDD) - 0.2}] [tcl::mathfunc::min {*}$avdd_heights] \
    [expr {$track(AVDD) + 0.2}] $height

# VSS on Metal2 along the bottom to the array's dummies
kohma::via_stack $track(VSS) $rail(vss) 2 4
set dummy [kohma::column_x $caps DUM]
kohma::draw m2 $track(VSS) [expr {$rail(vss) - 0.3}] $dummy [expr {$rail(vss) + 0.3}]
kohma::via2_at $dummy $rail(vss)

# ports on the cell's edges, in the schematic's order
set pin_list {}
foreach name {VINP VINN SUMP SUMN VCM VSS AVDD PS PSE PT PSB} {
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
kohma::save_cell branch_b build/mag
