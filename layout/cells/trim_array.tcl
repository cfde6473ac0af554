# One side of a resonator's trim branch: five binary groups and the series capacitor on one MID sheet, ten nmos switches

set array trim_array_caps
set switch trim_array_switch
kohma::build $array cap_array {unit 1.145 groups {1 2 4 8 16 31} common top}
kohma::build $switch switch {type nmos w 1.0 l 0.45 fingers 1}
lassign [kohma::cell_size $array] array_width array_height
lassign [kohma::cell_size $switch] switch_width switch_height

# floorplan, switches in one column left of the array's port columns
set switch_x 1.0
set switch_y0 2.5
set switch_pitch 6.5
set array_x [expr {$switch_x + $switch_width + 2.0}]
set width [expr {$array_x + $array_width}]
set height [expr {max($array_height, $switch_y0 + 9 * $switch_pitch + $switch_height + 0.5)}]

set track(bp) [expr {$switch_x + 1.4}]
set track(vcm) [expr {$switch_x + 3.1}]
set track(drop) [expr {$switch_x + $switch_width + 1.0}]
set rail(vss) 1.2

cellname create trim_array
load trim_array

set caps [kohma::place $array $array_x 0]

# Switches bottom up, bit by bit: the BP side (gate CODEn), then the VCM
# side (gate CODEBn).  Group n of the array is the array's port Bn.
set bp_taps {}
set vcm_taps {}
set pins {}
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
# rail along the bottom to the array's dummies
set ring_x [expr {$switch_x + 0.22}]
kohma::draw m1 [expr {$ring_x - 0.18}] [expr {$rail(vss) - 0.3}] [expr {$ring_x + 0.18}] $last_top
kohma::centred m1 $ring_x $rail(vss) 0.6 0.6
kohma::centred m2 $ring_x $rail(vss) 0.6 0.6
kohma::centred via1 $ring_x $rail(vss) 0.4 0.4
set dummy [kohma::column_x $caps DUM]
kohma::draw m2 0 [expr {$rail(vss) - 0.3}] $dummy [expr {$rail(vss) + 0.3}]
kohma::via2_at $dummy $rail(vss)

# TOP is the series capacitor's bottom plate, column B5
lassign [kohma::pin_box $caps B5] x1 y1 x2 y2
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
