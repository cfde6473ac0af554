# Intended netlists, written from the parameters alone.  Nothing here calls
# the drawing code, so LVS compares the layout with an independent view.
# Instances are written as the kit's xschem symbols write them (total w, ng
# fingers, m 1).  Dummies are left out because LVS drops shorted devices.

namespace eval kohma {}

proc kohma::spice_length {um} {
    return [format %gu [expr {round($um * 1000.0) / 1000.0}]]
}

proc kohma::spice_device {name drain gate source body type w l fingers} {
    set model [dict get {nmos sg13_hv_nmos pmos sg13_hv_pmos} $type]
    return "XM$name $drain $gate $source $body $model\
        w=[kohma::spice_length [expr {$w * $fingers}]] l=[kohma::spice_length $l]\
        ng=$fingers m=1"
}

proc kohma::spice_subckt {cell header ports devices} {
    set lines [list "* $header" ".subckt $cell [join $ports]"]
    lappend lines {*}$devices .ends
    return "[join $lines \n]\n"
}

proc kohma::mos_array_netlist {cell parameters} {
    set parameters [kohma::mos_array_check $parameters]
    dict with parameters {}
    set counts [dict create]
    foreach letter [split $pattern ""] {
        if {$letter ne "D"} {
            dict incr counts $letter
        }
    }
    set ports {}
    set devices {}
    foreach letter [lsort [dict keys $counts]] {
        lappend ports D$letter G$letter
        lappend devices [kohma::spice_device $letter D$letter G$letter S B \
            $type $w $l [dict get $counts $letter]]
    }
    lappend ports S B
    return [kohma::spice_subckt $cell "mos_array $parameters" $ports $devices]
}

proc kohma::diff_pair_netlist {cell parameters} {
    set parameters [kohma::diff_pair_check $parameters]
    dict with parameters {}
    set devices [list \
        [kohma::spice_device A DA GA S B $type $w $l $fingers] \
        [kohma::spice_device B DB GB S B $type $w $l $fingers]]
    return [kohma::spice_subckt $cell "diff_pair $parameters" {DA GA DB GB S B} $devices]
}

proc kohma::mirror_netlist {cell parameters} {
    set parameters [kohma::mirror_check $parameters]
    dict with parameters {}
    if {$diode} {
        set gate DA
        set ports {DA DB S B}
    } else {
        set gate G
        set ports {G DA DB S B}
    }
    set devices [list \
        [kohma::spice_device A DA $gate S B $type $w $l 2] \
        [kohma::spice_device B DB $gate S B $type $w $l [expr {2 * $ratio}]]]
    return [kohma::spice_subckt $cell "mirror $parameters" $ports $devices]
}

proc kohma::guard_ring_netlist {cell parameters} {
    set parameters [kohma::guard_ring_check $parameters]
    return [kohma::spice_subckt $cell "guard_ring $parameters" \
        [list [dict get $parameters net]] {}]
}

# One cap_cmim line per group, top plate first, with m for its unit count.
# Dummies tie both plates to DUM, so LVS drops them and they are left out.
proc kohma::cap_array_netlist {cell parameters} {
    set parameters [kohma::cap_array_check $parameters]
    dict with parameters {}
    set side [kohma::spice_length $unit]
    set devices {}
    foreach size $groups index [kohma::range [llength $groups]] {
        set top [expr {$common eq "top" ? "T" : "T$index"}]
        set bottom [expr {$common eq "bottom" ? "B" : "B$index"}]
        lappend devices "XC$index $top $bottom cap_cmim w=$side l=$side m=$size"
    }
    if {$common eq "top"} {
        set ports [lmap index [kohma::range [llength $groups]] {set index B$index}]
        return [kohma::spice_subckt $cell "cap_array $parameters" [concat $ports T DUM] $devices]
    }
    set ports {}
    foreach index [kohma::range [llength $groups]] {
        lappend ports T$index
        if {$common ne "bottom"} {
            lappend ports B$index
        }
    }
    if {$common eq "bottom"} {
        lappend ports B
    }
    lappend ports DUM
    return [kohma::spice_subckt $cell "cap_array $parameters" $ports $devices]
}

# Side A is the drain and side B the source of each device
proc kohma::switch_netlist {cell parameters} {
    set parameters [kohma::switch_check $parameters]
    dict with parameters {}
    set devices [list [kohma::spice_device N A G B BN nmos $w $l $fingers]]
    if {$type eq "tgate"} {
        lappend devices [kohma::spice_device P A GB B BP pmos $w $l $fingers]
    }
    return [kohma::spice_subckt $cell "switch $parameters" [kohma::switch_ports $type] $devices]
}
