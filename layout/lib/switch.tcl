# switch: an nmos pass device or a transmission gate, drawn from the finger
# rows of mos.tcl.  The tgate's pmos row is flipped above the nmos row, so
# both rise to one pair of A and B buses between them.  Each row has its own
# tap ring: ptap for the nmos, ntap in an n-well for the pmos.

proc kohma::switch_defaults {} {
    return {type "" w "" l "" fingers 2}
}

proc kohma::switch_check {parameters} {
    set parameters [kohma::merge_parameters switch [kohma::switch_defaults] \
        $parameters {type w l fingers}]
    dict with parameters {
        if {$type ni {nmos tgate}} {
            kohma::fail switch "unknown switch type \"$type\" (nmos or tgate)"
        }
        kohma::check_size switch nmos $w $l
        kohma::check_count switch fingers $fingers 1
    }
    return $parameters
}

proc kohma::switch_ports {type} {
    return [expr {$type eq "tgate" ? {A B G GB BN BP} : {A B G BN}}]
}

# One device with a dummy at each end: strips alternate S (side B) and DA
# (side A).
proc kohma::switch_pattern {fingers} {
    return D[string repeat A $fingers]D
}

proc kohma::switch_draw {parameters} {
    set parameters [kohma::switch_check $parameters]
    dict with parameters {}
    set w [kohma::to_internal $w]
    set l [kohma::to_internal $l]
    set pattern [kohma::switch_pattern $fingers]
    set stubs {A {left 0}}
    set half_wire [kohma::rule wire_half]
    set margin [kohma::rule pSD.i1]
    set width [kohma::rule ring_width]

    # nmos row, gate bus below, A and B buses above
    set lower [kohma::row_plan nmos $w $l $pattern {A} $stubs]
    set shapes [dict get $lower shapes]
    set top [expr {[kohma::strap_extent $lower top] + [kohma::rule bus_clearance]}]
    set sides [kohma::bus_lines $top 1 {S DA}]
    lappend shapes {*}[kohma::strip_risers $lower $sides]
    lassign [dict get $lower gates A] x y
    set gate_lines [kohma::bus_lines [expr {$y - [kohma::rule gate_bus_clearance]}] -1 {G}]
    lappend shapes {*}[kohma::stub $x $y [dict get $gate_lines G]]
    set rings [list [list ptap BN bottom [dict get $lower bbox]]]

    # pmos row flipped above the buses, gate bus on top
    if {$type eq "tgate"} {
        set upper [kohma::row_plan pmos $w $l $pattern {A} $stubs]
        lassign [dict get $upper bbox] x1 y1 x2 y2
        lassign [dict get $lower bbox] a b c d
        set floor [expr {max($d + [kohma::rule switch_row_gap], \
            [dict get $sides DA] + $half_wire + [kohma::rule bus_clearance])}]
        set upper [kohma::flip_row $upper [expr {$floor + $y2}]]
        lappend shapes {*}[dict get $upper shapes]
        lappend shapes {*}[kohma::strip_risers $upper $sides]
        lassign [dict get $upper gates A] x y
        dict set gate_lines GB [kohma::ceil_grid [expr {$y + [kohma::rule gate_bus_clearance]}]]
        lappend shapes {*}[kohma::stub $x $y [dict get $gate_lines GB]]
        lappend rings [list ntap BP top [dict get $upper bbox]]
    }

    # tap rings, the body pin on the side away from the buses
    set pins [dict create]
    foreach ring $rings {
        lassign $ring kind net side box
        lassign $box x1 y1 x2 y2
        set inner [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
            [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
        lappend shapes {*}[kohma::ring_shapes $inner $width $kind]
        lassign $inner a b c d
        if {$side eq "bottom"} {
            dict set pins $net [list m1 [expr {$a - $width}] [expr {$b - $width}] [expr {$c + $width}] $b]
        } else {
            dict set pins $net [list m1 [expr {$a - $width}] $d [expr {$c + $width}] [expr {$d + $width}]]
        }
    }

    # Metal3 buses across the grid-aligned box
    set buses [dict create A [dict get $sides DA] B [dict get $sides S]]
    set buses [dict merge $buses $gate_lines]
    lassign [kohma::bus_box $shapes $buses] x0 y0 x3 y3
    dict for {name y} $buses {
        set rect [list $x0 [expr {$y - $half_wire}] $x3 [expr {$y + $half_wire}]]
        lappend shapes [list m3 {*}$rect]
        dict set pins $name [list m3 {*}$rect]
    }

    set pin_list {}
    foreach name [kohma::switch_ports $type] {
        lassign [dict get $pins $name] layer a b c d
        lappend pin_list [list $name $layer [expr {$a - $x0}] [expr {$b - $y0}] \
            [expr {$c - $x0}] [expr {$d - $y0}]]
    }
    kohma::paint_shapes [kohma::move_shapes $shapes [expr {-$x0}] [expr {-$y0}]]
    kohma::make_ports $pin_list
    kohma::fixed_bbox [expr {$x3 - $x0}] [expr {$y3 - $y0}]
    return [list [expr {$x3 - $x0}] [expr {$y3 - $y0}]]
}
