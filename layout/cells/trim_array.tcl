# One side of a resonator's trim branch: the five binary groups and the
# series capacitor in two arrays joined on TopMetal2, ten nmos switches

set array trim_array_caps
set series trim_array_series
set switch trim_array_switch
kohma::build $array cap_array {unit 1.145 groups {1 2 4 8 16} common top}
kohma::build $series cap_array {unit 1.145 groups {31} common top}
kohma::build $switch switch {type nmos w 1.0 l 0.45 fingers 1}
lassign [kohma::cell_size $array] array_width array_height
lassign [kohma::cell_size $series] series_width series_height
lassign [kohma::cell_size $switch] switch_width switch_height

# floorplan, switches in one column left of the array's port columns
set switch_x 1.0
set switch_y0 2.5
set switch_pitch 6.5
set array_x [expr {$switch_x + $switch_width + 2.0}]
set series_x [expr {$array_x + $array_width + 2.0}]
set width [expr {$series_x + $series_width}]

set track(bp) [expr {$switch_x + 1.4}]
set track(vcm) [expr {$switch_x + 3.1}]
set track(drop) [expr {$switch_x + $switch_width + 1.0}]
set rail(vss) 1.2

cellname create trim_array
load trim_array

set caps [kohma::place $array $array_x 0]

# The series array sits level with the binary one at the MID pads, so the
# TopMetal2 link is straight.
lassign [kohma::pin_box $caps T] x1 y1 x2 y2
set mid_y [expr {($y1 + $y2) / 2.0}]
lassign [kohma::pin_box [list $series 0 0] T] a b c d
set series_y [expr {round(max(0.0, $mid_y - ($b + $d) / 2.0) / 0.005) * 0.005}]
set cser [kohma::place $series $series_x $series_y]
set height [expr {max($array_height, $series_y + $series_height, \
    $switch_y0 + 9 * $switch_pitch + $switch_height + 0.5)}]

# Switches bottom up, bit by bit: the BP side (gate CODEn), then the VCM
# side (gate CODEBn).  Group n of the array is the array's port Bn.
set bp_taps {}
set vcm_taps {}
for {set bit 0} {$bit < 5} {incr bit} {
    foreach side {bp vcm} gate [list CODE$bit CODEB$bit] {
        set index [expr {2 * $bit + ($side eq "vcm")}]
        set y [expr {$switch_y0 + $index * $switch_pitch}]
        set placement [kohma::place $switch $switch_x $y]
        lappend ${side}_taps [list $placement B]

        # plate side out to the group's column on Metal2
        set a [kohma::bus_center $placement A]
        kohma::draw m3 [expr {$switch_x + $switch_width}] [expr {$a - 0.13}] \
            [expr {$track(drop) + 0.2}] [expr {$a + 0.13}]
        kohma::via2_at $track(drop) $a
        set column [kohma::column_x $caps B$bit]
        kohma::draw m2 $track(drop) [expr {$a - 0.15}] $column [expr {$a + 0.15}]
        kohma::via2_at $column $a

        # the upper switches lie above the array's columns
        lassign [kohma::pin_box $caps B$bit] x1 y1 x2 y2
        if {$a + 0.2 > $y2} {
            kohma::draw m3 $x1 [expr {$y2 - 0.3}] $x2 [expr {$a + 0.2}]
        }

        # gate out to the left edge
        set g [kohma::bus_center $placement G]
        kohma::draw m3 0 [expr {$g - 0.13}] $switch_x [expr {$g + 0.13}]
        set gate_pin($gate) [list m3 0 [expr {$g - 0.13}] 0.5 [expr {$g + 0.13}]]
    }
}
set last_top [expr {$switch_y0 + 9 * $switch_pitch + $switch_height}]

# BP and VCM on Metal4 across the switch column, up to the top edge
kohma::trunk $track(bp) 0.4 $bp_taps [list $height]
kohma::trunk $track(vcm) 0.4 $vcm_taps [list $height]

# VSS: a Metal1 bar over the left sides of the switch rings, and a Metal2
# rail along the bottom to the dummies of both arrays
set ring_x [expr {$switch_x + 0.22}]
kohma::draw m1 [expr {$ring_x - 0.18}] [expr {$rail(vss) - 0.3}] [expr {$ring_x + 0.18}] $last_top
kohma::centred m1 $ring_x $rail(vss) 0.6 0.6
kohma::centred m2 $ring_x $rail(vss) 0.6 0.6
kohma::centred via1 $ring_x $rail(vss) 0.4 0.4
set dummy [kohma::column_x $cser DUM]
kohma::draw m2 0 [expr {$rail(vss) - 0.3}] $dummy [expr {$rail(vss) + 0.3}]
kohma::via2_at [kohma::column_x $caps DUM] $rail(vss)
lassign [kohma::pin_box $cser DUM] x1 y1 x2 y2
kohma::draw m3 $x1 [expr {$rail(vss) - 0.2}] $x2 $y1
kohma::via2_at $dummy $rail(vss)

# MID: one TopVia2 on each array's top-plate pad, joined on TopMetal2.  The
# via sits flush with the pad's right edge, because a spare dummy square
# lies at minimum TopMetal1 spacing on that side.
set link {}
foreach placement [list $caps $cser] {
    lassign [kohma::pin_box $placement T] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    kohma::draw via6 [expr {$x2 - 1.9}] [expr {$y - 0.95}] $x2 [expr {$y + 0.95}]
    lappend link [expr {$x2 - 0.95}] $y
}
lassign $link left_x left_y right_x right_y
kohma::draw m7 [expr {$left_x - 1.0}] [expr {$left_y - 1.0}] [expr {$right_x + 1.0}] [expr {$left_y + 1.0}]
kohma::draw m7 [expr {$right_x - 1.0}] [expr {min($left_y, $right_y) - 1.0}] \
    [expr {$right_x + 1.0}] [expr {max($left_y, $right_y) + 1.0}]

# TOP is the series array's bottom plate, its column B0, on the far side
# of the binary array's dummy ring from every bit plate
lassign [kohma::pin_box $cser B0] x1 y1 x2 y2
kohma::draw m3 $x1 $y2 $x2 $height

# ports on the cell's edges, in the schematic's order
set pin_list {}
foreach {name layer x1 y1 x2 y2} [list \
    BP m4 [expr {$track(bp) - 0.2}] [expr {$height - 0.5}] [expr {$track(bp) + 0.2}] $height \
    TOP m3 $x1 [expr {$height - 0.5}] $x2 $height \
    VCM m4 [expr {$track(vcm) - 0.2}] [expr {$height - 0.5}] [expr {$track(vcm) + 0.2}] $height \
    VSS m2 0 [expr {$rail(vss) - 0.3}] 0.5 [expr {$rail(vss) + 0.3}]] {
    lappend pin_list [list $name $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {kohma::to_internal $value}]]
}
foreach gate {CODE0 CODE1 CODE2 CODE3 CODE4 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4} {
    lassign $gate_pin($gate) layer x1 y1 x2 y2
    lappend pin_list [list $gate $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {kohma::to_internal $value}]]
}
kohma::make_ports $pin_list
kohma::fixed_bbox [kohma::to_internal $width] [kohma::to_internal $height]
kohma::save_cell trim_array build/mag
