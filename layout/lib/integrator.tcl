# Integrator cell: the OTA on the left and its two feedback capacitors top right

# Metal2 from a kohma::via_stack in a channel to an array column, which is drawn on to reach it
proc kohma::integrator_to_column {caps name x y} {
    set column [kohma::column_x $caps $name]
    lassign [kohma::pin_box $caps $name] x1 y1 x2 y2
    if {$y > $y2} {
        kohma::draw m3 $x1 $y2 $x2 [expr {$y + 0.2}]
    }
    kohma::draw m2 $x [expr {$y - 0.15}] $column [expr {$y + 0.15}]
    kohma::via2_at $column $y
}

# cell: name of the integrator; groups: unit counts of the two feedback capacitors
proc kohma::integrator_cell {cell groups} {
    # The OTA is placed from build/mag, so make build/mag/ota.mag first.
    if {![file exists build/mag/ota.mag]} {
        error "build/mag/ota.mag is missing; make build/mag/ota.mag first"
    }
    addpath build/mag

    set array ${cell}_caps
    kohma::build $array cap_array [list unit 4.03 groups $groups]
    lassign [kohma::cell_size ota] ota_width ota_height
    lassign [kohma::cell_size $array] array_width array_height

    # floorplan, OTA on the left with channels on both sides and above, array top right
    set ota_x 4.0
    set channel 4.0
    set array_x [expr {$ota_x + $ota_width + $channel}]
    set width [expr {$array_x + $array_width}]

    # An array taller than the OTA sits above the OTA's IBIAS
    # route to the right edge, which would otherwise cross its Metal5 plates.
    set ibias_top [expr {[lindex [lsearch -inline -index 0 [kohma::pins ota] IBIAS] 5] * $kohma::unit}]
    set array_y [expr {max($ota_height - $array_height, ceil($ibias_top) + 2.0)}]
    set top [expr {max($ota_height, $array_y + $array_height)}]
    set height [expr {$top + 4.0}]

    set track(outn) 2.0
    set track(outp) [expr {$ota_x + $ota_width + 1.5}]
    set track(dum) [expr {$ota_x + $ota_width + 2.8}]
    set level(sump) [expr {$top + 1.0}]
    set level(sumn) [expr {$top + 2.0}]
    set level(outn) [expr {$top + 3.0}]
    set level(dum) [expr {$array_y + 12.0}]


    cellname create $cell
    load $cell

    set ota [kohma::place ota $ota_x 0]
    set caps [kohma::place $array $array_x $array_y]

    # OTA pins in the parent
    foreach name {AVDD VSS INP INN OUTP OUTN VCM IBIAS} {
        set pin($name) [kohma::pin_box $ota $name]
    }

    # OUTP: Metal5 out to the right channel, down to the bottom edge on Metal4
    lassign $pin(OUTP) x1 y1 x2 y2
    set y_outp [expr {($y1 + $y2) / 2.0}]
    kohma::draw m5 $x2 $y1 [expr {$track(outp) + 0.4}] $y2
    kohma::via_stack $track(outp) $y_outp 2 5
    kohma::draw m4 [expr {$track(outp) - 0.2}] 0 [expr {$track(outp) + 0.2}] $y_outp
    kohma::integrator_to_column $caps B0 $track(outp) $y_outp

    # OUTN: Metal5 out to the left edge, up the left channel, over the top to B1
    lassign $pin(OUTN) x1 y1 x2 y2
    set y_outn [expr {($y1 + $y2) / 2.0}]
    kohma::draw m5 0 $y1 $x1 $y2
    kohma::via_stack $track(outn) $y_outn 4 5
    kohma::draw m4 [expr {$track(outn) - 0.2}] $y_outn [expr {$track(outn) + 0.2}] $level(outn)
    kohma::via_stack $track(outn) $level(outn) 2 4
    kohma::integrator_to_column $caps B1 $track(outn) $level(outn)

    # summing nodes: the input tracks go on up to the top edge
    foreach name {INP INN} net {sump sumn} column {T1 T0} {
        lassign $pin($name) x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        kohma::draw m4 $x1 $y1 $x2 $height
        kohma::via_stack $x $level($net) 2 4
        kohma::integrator_to_column $caps $column $x $level($net)
    }

    # VCM to the left edge, IBIAS to the right edge under the array
    lassign $pin(VCM) x1 y1 x2 y2
    kohma::draw m5 0 $y1 $x1 $y2
    lassign $pin(IBIAS) x1 y1 x2 y2
    kohma::draw m5 $x2 $y1 $width $y2

    # rails out to the left edge, VSS on along the bottom to the dummy tie
    lassign $pin(AVDD) x1 y1 x2 y2
    kohma::draw m5 0 $y1 $x1 $y2
    lassign $pin(VSS) x1 y1 x2 y2
    set y_vss [expr {($y1 + $y2) / 2.0}]
    kohma::draw m5 0 $y1 [expr {$track(dum) + 0.6}] $y2
    kohma::via_stack $track(dum) $y_vss 4 5
    kohma::draw m4 [expr {$track(dum) - 0.2}] $y_vss [expr {$track(dum) + 0.2}] $level(dum)
    kohma::via_stack $track(dum) $level(dum) 2 4
    kohma::integrator_to_column $caps DUM $track(dum) $level(dum)

    # ports on the cell's edges, in the schematic's order
    lassign $pin(AVDD) ax1 ay1 ax2 ay2
    lassign $pin(VSS) sx1 sy1 sx2 sy2
    lassign $pin(VCM) vx1 vy1 vx2 vy2
    lassign $pin(IBIAS) ix1 iy1 ix2 iy2
    lassign $pin(INP) px1 py1 px2 py2
    lassign $pin(INN) nx1 ny1 nx2 ny2
    set pin_list {}
    foreach {name layer x1 y1 x2 y2} [list \
        AVDD m5 0 $ay1 0.5 $ay2 \
        VSS m5 0 $sy1 0.5 $sy2 \
        VCM m5 0 $vy1 0.5 $vy2 \
        IBIAS m5 [expr {$width - 0.5}] $iy1 $width $iy2 \
        SUMP m4 $px1 [expr {$height - 0.5}] $px2 $height \
        SUMN m4 $nx1 [expr {$height - 0.5}] $nx2 $height \
        OUTP m4 [expr {$track(outp) - 0.2}] 0 [expr {$track(outp) + 0.2}] 0.5 \
        OUTN m5 0 [expr {$y_outn - 0.25}] 0.5 [expr {$y_outn + 0.25}]] {
        lappend pin_list [list $name $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {kohma::to_internal $value}]]
    }
    kohma::make_ports $pin_list
    kohma::fixed_bbox [kohma::to_internal $width] [kohma::to_internal $height]
    kohma::save_cell $cell build/mag
}
