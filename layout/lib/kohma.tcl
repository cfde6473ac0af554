# Units, shapes, parameter checks and cell handling shared by the generators

package require Tcl 8.6

namespace eval kohma {
    # Magic internal unit with the kit's magicrc (scalegrid 1 2)
    variable unit 0.005

    # pin grid, 0.5 um in internal units
    variable grid 100

    variable model {nmos sg13_hv_nmos pmos sg13_hv_pmos}
    variable pin_table
    array set pin_table {}
    variable kit ihp-sg13g2

    # Magic's layer names and the kit's
    variable layer_names {
        m1 Metal1 m2 Metal2 m3 Metal3 m4 Metal4 m5 Metal5 m6 TopMetal1 m7 TopMetal2
    }
}

proc kohma::technology {} {
    return [tech name]
}

proc kohma::check_kit {} {
    variable kit
    set loaded [kohma::technology]
    if {$loaded ne $kit} {
        return -code error -errorcode {KOHMA KIT} \
            "kohma: Magic has technology \"$loaded\" loaded, the generators draw $kit layers"
    }
}

# units

proc kohma::to_internal {um} {
    variable unit
    return [expr {int(round($um / $unit))}]
}

proc kohma::to_um {internal} {
    variable unit
    return [format %.3f [expr {$internal * $unit}]]
}

proc kohma::floor_grid {value} {
    variable grid
    return [expr {int(floor(double($value) / $grid)) * $grid}]
}

proc kohma::ceil_grid {value} {
    variable grid
    return [expr {int(ceil(double($value) / $grid)) * $grid}]
}

# parameter checks

proc kohma::fail {generator message} {
    return -code error -errorcode [list KOHMA PARAMETER $generator] \
        "$generator: $message"
}

proc kohma::merge_parameters {generator defaults parameters required} {
    if {[catch {dict size $parameters}]} {
        kohma::fail $generator "parameters must be a dictionary, got \"$parameters\""
    }
    dict for {key value} $parameters {
        # Magic's toolkit passes gencell along to switch the generator
        if {$key eq "gencell"} {
            continue
        }
        if {![dict exists $defaults $key]} {
            kohma::fail $generator "unknown parameter \"$key\"\
                (known: [lsort [dict keys $defaults]])"
        }
    }
    set merged [dict merge $defaults $parameters]
    foreach key $required {
        if {[dict get $merged $key] eq ""} {
            kohma::fail $generator "parameter $key is missing"
        }
    }
    return $merged
}

proc kohma::check_number {generator name value} {
    if {![string is double -strict $value]} {
        kohma::fail $generator "$name must be a number in um, got \"$value\""
    }
}

proc kohma::check_on_grid {generator name value} {
    variable unit
    set steps [expr {$value / $unit}]
    if {abs($steps - round($steps)) > 1e-6} {
        kohma::fail $generator "$name $value um is off the 0.005 um grid"
    }
}

proc kohma::check_type {generator type} {
    variable model
    if {![dict exists $model $type]} {
        kohma::fail $generator "unknown device type \"$type\" (nmos or pmos)"
    }
}

proc kohma::check_size {generator type w l} {
    variable model
    kohma::check_number $generator w $w
    kohma::check_number $generator l $l
    set wmin [kohma::rule_um Act.a]
    if {$w < $wmin - 1e-9} {
        kohma::fail $generator "w $w um is below the minimum of $wmin um\
            for [dict get $model $type]"
    }
    set minimum [kohma::rule_um [dict get {nmos Gat.a3 pmos Gat.a4} $type]]
    if {$l < $minimum - 1e-9} {
        kohma::fail $generator "l $l um is below the minimum of $minimum um\
            for [dict get $model $type]"
    }
    kohma::check_on_grid $generator w $w
    kohma::check_on_grid $generator l $l
}

proc kohma::check_count {generator name value minimum} {
    if {![string is integer -strict $value]} {
        kohma::fail $generator "$name must be an integer, got \"$value\""
    }
    if {$value < $minimum} {
        kohma::fail $generator "$name must be at least $minimum, got $value"
    }
}

# shapes are {layer x1 y1 x2 y2} in internal units

proc kohma::bbox {shapes} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach shape $shapes {
        lassign $shape layer a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc kohma::move_shapes {shapes dx dy} {
    set moved {}
    foreach shape $shapes {
        lassign $shape layer a b c d
        lappend moved [list $layer [expr {$a + $dx}] [expr {$b + $dy}] \
            [expr {$c + $dx}] [expr {$d + $dy}]]
    }
    return $moved
}

# mirror vertically, y becoming sum - y
proc kohma::flip_shapes {shapes sum} {
    set flipped {}
    foreach shape $shapes {
        lassign $shape layer a b c d
        lappend flipped [list $layer $a [expr {$sum - $d}] $c [expr {$sum - $b}]]
    }
    return $flipped
}

# Magic resolves overlaps by paint order, so wells and diffusion go first,
# then poly (which turns diffusion into a gate), contacts and metals.
proc kohma::paint_order {layer} {
    set order {nwell hvndiff hvpdiff hvpsd hvnsd poly hvndc hvpdc hvpsc hvnsc
        pc m1 via1 m2 via2 m3}
    set index [lsearch -exact $order $layer]
    return [expr {$index < 0 ? [llength $order] : $index}]
}

proc kohma::paint_shapes {shapes} {
    kohma::check_kit
    set sorted [lsort -command {apply {{a b} {
        expr {[kohma::paint_order [lindex $a 0]] - [kohma::paint_order [lindex $b 0]]}
    }}} $shapes]
    foreach shape $sorted {
        lassign $shape layer x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "kohma: empty $layer rectangle $x1 $y1 $x2 $y2"
        }
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        paint $layer
    }
}

# pins are {name layer x1 y1 x2 y2}, made ports in list order after any
# ports the edit cell already has
proc kohma::make_ports {pins} {
    variable pin_table
    set cell [cellname list window]
    set index [port last]
    if {$index eq "" || $index < 0} {
        set index 0
    }
    set known [kohma::edit_property kohma_pins]
    foreach pin $pins {
        # Magic's toolkit draws a second instance with the same parameters
        # into the same cell again, which must not label a port twice.
        if {$pin in $known} {
            continue
        }
        lassign $pin name layer x1 y1 x2 y2
        box values ${x1}i ${y1}i ${x2}i ${y2}i
        label $name c $layer
        port make [incr index]
        lappend known $pin
    }
    set pin_table($cell) $known
    property kohma_pins $known
}

# a property of the edit cell, empty if it has none, without Magic's
# message for a missing one
proc kohma::edit_property {key} {
    foreach pair [property] {
        if {[lindex $pair 0] eq $key} {
            return [lindex $pair 1]
        }
    }
    return ""
}

# Magic reads FIXED_BBOX in the current units
proc kohma::fixed_bbox {width height} {
    set previous [units]
    units internal
    property FIXED_BBOX [list 0 0 $width $height]
    units {*}$previous
}

# cells

proc kohma::discard {cell} {
    variable pin_table
    unset -nocomplain pin_table($cell)
    if {[cellname list exists $cell] eq "0"} {
        return
    }
    if {[cellname list window] eq $cell} {
        load
    }
    cellname delete $cell -noprompt
}

# Checks first, then draws into a new cell.  A failure anywhere leaves no
# cell behind.  The cell carries Magic's gencell properties, so it can be
# edited and regenerated like a cell placed by magic::gencell.
proc kohma::make {cell generator parameters} {
    if {[info commands ::kohma::${generator}_draw] eq ""} {
        error "kohma: unknown generator \"$generator\" (kohma::make takes cell generator parameters)"
    }
    set parameters [kohma::${generator}_check $parameters]
    kohma::check_kit
    if {[cellname list exists $cell] ne "0"} {
        error "kohma: cell $cell already exists"
    }
    cellname create $cell
    load $cell
    if {[catch {kohma::${generator}_draw $parameters} message options]} {
        kohma::discard $cell
        return -options $options $message
    }
    kohma::mark_gencell $generator $parameters
    return $cell
}

proc kohma::mark_gencell {generator parameters} {
    property library kohma
    property gencell $generator
    property parameters $parameters
}

proc kohma::kit_layer {layer} {
    variable layer_names
    return [expr {[dict exists $layer_names $layer] ? [dict get $layer_names $layer] : $layer}]
}

proc kohma::magic_layer {name} {
    variable layer_names
    dict for {layer kit_name} $layer_names {
        if {$kit_name eq $name} {
            return $layer
        }
    }
    return $name
}

# Pins of a cell drawn in this session or loaded from build/mag, as
# {name layer x1 y1 x2 y2} with the kit's layer name and internal units
proc kohma::pins {cell} {
    variable pin_table
    if {![info exists pin_table($cell)]} {
        set current [cellname list window]
        load $cell
        set pin_table($cell) [property kohma_pins]
        load $current
    }
    return [lmap pin $pin_table($cell) {lset pin 1 [kohma::kit_layer [lindex $pin 1]]}]
}

proc kohma::save_cell {cell directory} {
    file mkdir $directory
    set here [pwd]
    load $cell
    cd $directory
    set failed [catch {save $cell} message]
    cd $here
    if {$failed} {
        error "kohma: cannot save $cell in $directory: $message"
    }
}

proc kohma::write_netlist {cell generator parameters {directory build/spice}} {
    file mkdir $directory
    set text [kohma::${generator}_netlist $cell $parameters]
    set channel [open [file join $directory $cell.spice] w]
    puts -nonewline $channel $text
    close $channel
}

# the one call of a primitive cell script, writing root/mag and root/spice
proc kohma::build {cell generator parameters {root build}} {
    set parameters [kohma::${generator}_check $parameters]
    kohma::make $cell $generator $parameters
    kohma::save_cell $cell [file join $root mag]
    kohma::write_netlist $cell $generator $parameters [file join $root spice]
    return $cell
}

# hierarchy

# Place a built cell with its lower-left corner at x y (um), unrotated.
proc kohma::place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    select clear
    return [list $cell $x $y]
}

# Bring the pins of a placed cell out as ports of the edit cell.  Metal3
# buses are drawn on from x1 to x2 (um) to reach the parent's edge, and
# other pins are covered where they lie.
proc kohma::export_pins {placement x1 x2} {
    lassign $placement cell x y
    set dx [kohma::to_internal $x]
    set dy [kohma::to_internal $y]
    set left [kohma::to_internal $x1]
    set right [kohma::to_internal $x2]
    set pins {}
    set shapes {}
    foreach pin [kohma::pins $cell] {
        lassign $pin name layer a b c d
        set layer [kohma::magic_layer $layer]
        set rect [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]
        if {$layer eq "m3"} {
            lset rect 0 [expr {min($left, [lindex $rect 0])}]
            lset rect 2 [expr {max($right, [lindex $rect 2])}]
        }
        lappend shapes [list $layer {*}$rect]
        lappend pins [list $name $layer {*}$rect]
    }
    kohma::paint_shapes $shapes
    kohma::make_ports $pins
}

# width and height in um of a cell's grid-aligned box
proc kohma::cell_size {cell} {
    set current [cellname list window]
    load $cell
    set previous [units]
    units internal
    set box [property FIXED_BBOX]
    units {*}$previous
    load $current
    if {[llength $box] != 4} {
        error "kohma: cell $cell has no FIXED_BBOX, so no generator drew it"
    }
    lassign $box x1 y1 x2 y2
    return [list [kohma::to_um [expr {$x2 - $x1}]] [kohma::to_um [expr {$y2 - $y1}]]]
}
