# Both resonators side by side, the cell that the trim bench runs on

addpath build/mag
foreach part {resonator1 resonator2} {
    if {![file exists build/mag/$part.mag]} {
        error "build/mag/$part.mag is missing; make build/mag/$part.mag first"
    }
}
lassign [kohma::cell_size resonator1] width1 height1
lassign [kohma::cell_size resonator2] width2 height2
set gap 4.0

cellname create resonators
load resonators
set placement(1) [kohma::place resonator1 0 0]
set placement(2) [kohma::place resonator2 [expr {$width1 + $gap}] 0]
set width [expr {$width1 + $gap + $width2}]
set height [expr {max($height1, $height2)}]

# Supplies and clocks leave each resonator on the same Metal5 track heights
# at its left edge, so one line joins resonator 1's edge to resonator 2's.
set shared {AVDD VSS VCM PHI1 PHI1E PHI1B PHI2 PHI2E PHI2B}
foreach net $shared {
    lassign [kohma::pin_box $placement(1) $net] ax1 ay1 ax2 ay2
    lassign [kohma::pin_box $placement(2) $net] bx1 by1 bx2 by2
    if {abs($ay1 - $by1) > 1e-6 || abs($ay2 - $by2) > 1e-6} {
        error "resonators: $net sits at different heights in the two resonators"
    }
    kohma::draw m5 $ax1 $ay1 $bx2 $ay2
}

# every other port is its resonator's own, renamed
proc port_name {name r} {
    switch -regexp -matchvar match -- $name {
        {^IBIAS([AB])$} {return IBIAS[lindex $match 1]$r}
        {^VIN([PN])$} {return VIN$r[lindex $match 1]}
        {^DAC([PN])$} {return DAC$r[lindex $match 1]}
        {^TRIM(\d)$} {return TRIM${r}_[lindex $match 1]}
        {^TRIMB(\d)$} {return TRIM${r}B_[lindex $match 1]}
        {^OUT([AB])([PN])$} {return [lindex $match 1]$r[lindex $match 2]}
    }
    return $name
}

set pins {}
foreach r {1 2} {
    foreach pin [kohma::pins resonator$r] {
        lassign $pin name kit_layer
        set layer [kohma::magic_layer $kit_layer]
        if {$name in $shared && $r == 2} {
            continue
        }
        lassign [kohma::pin_box $placement($r) $name] x1 y1 x2 y2
        kohma::draw $layer $x1 $y1 $x2 $y2
        dict set pins [port_name $name $r] [list $layer $x1 $y1 $x2 $y2]
    }
}

set order {AVDD VSS VCM IBIASA1 IBIASB1 IBIASA2 IBIASB2 VIN1P VIN1N DAC1P DAC1N VIN2P VIN2N DAC2P DAC2N
    PHI1 PHI1E PHI1B PHI2 PHI2E PHI2B}
foreach r {1 2} {
    foreach prefix [list TRIM${r}_ TRIM${r}B_] {
        foreach k {0 1 2 3 4} {
            lappend order $prefix$k
        }
    }
}
lappend order A1P A1N B1P B1N A2P A2N B2P B2N
set pin_list {}
foreach name $order {
    lassign [dict get $pins $name] layer x1 y1 x2 y2
    lappend pin_list [list $name $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {kohma::to_internal $value}]]
}
kohma::make_ports $pin_list
kohma::fixed_bbox [kohma::to_internal $width] [kohma::to_internal $height]
kohma::save_cell resonators build/mag
