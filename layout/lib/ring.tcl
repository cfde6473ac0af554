# Closed tap rings on Metal1: ptap in the substrate, or ntap with an n-well
# over the ring and everything inside it

namespace eval kohma {
    variable taps {
        ptap {diffusion hvpsd contact hvpsc}
        ntap {diffusion hvnsd contact hvnsc}
    }
}

# inner is the ring's inner edge {x1 y1 x2 y2}, width its diffusion width
proc kohma::ring_shapes {inner width kind} {
    variable taps
    lassign $inner x1 y1 x2 y2
    set diffusion [dict get $taps $kind diffusion]
    set contact [dict get $taps $kind contact]
    set inset [kohma::rule Cnt.c]
    set shapes {}

    set outer [list [expr {$x1 - $width}] [expr {$y1 - $width}] \
        [expr {$x2 + $width}] [expr {$y2 + $width}]]
    lassign $outer a b c d
    set sides [list \
        [list $a $b $c $y1] \
        [list $a $y2 $c $d] \
        [list $a $y1 $x1 $y2] \
        [list $x2 $y1 $c $y2]]
    foreach side $sides {
        lassign $side p q r s
        lappend shapes [list $diffusion $p $q $r $s]
        lappend shapes [list m1 $p $q $r $s]
    }

    # contacts run through the corners so no tap is far from a contact
    set contact_sides [list \
        [list [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$y1 - $inset}]] \
        [list [expr {$a + $inset}] [expr {$y2 + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]] \
        [list [expr {$a + $inset}] [expr {$b + $inset}] [expr {$x1 - $inset}] [expr {$d - $inset}]] \
        [list [expr {$x2 + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]]]
    foreach side $contact_sides {
        lappend shapes [list $contact {*}$side]
    }

    if {$kind eq "ntap"} {
        set well [kohma::rule NW.e1]
        lappend shapes [list nwell [expr {$a - $well}] [expr {$b - $well}] \
            [expr {$c + $well}] [expr {$d + $well}]]
    }
    return $shapes
}

proc kohma::guard_ring_defaults {} {
    return [list box "" kind "" width [kohma::rule_um ring_width] net B]
}

proc kohma::guard_ring_check {parameters} {
    set parameters [kohma::merge_parameters guard_ring [kohma::guard_ring_defaults] \
        $parameters {box kind width net}]
    dict with parameters {
        if {[llength $box] != 4} {
            kohma::fail guard_ring "box must be {x1 y1 x2 y2} in um, got \"$box\""
        }
        foreach value $box {
            kohma::check_number guard_ring box $value
            kohma::check_on_grid guard_ring box $value
        }
        lassign $box x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            kohma::fail guard_ring "box {$box} has zero or negative size"
        }
        if {$kind ni {ptap ntap}} {
            kohma::fail guard_ring "unknown kind \"$kind\" (ptap or ntap)"
        }
        kohma::check_number guard_ring width $width
        set minimum [kohma::rule_um ring_min_width]
        if {$width < $minimum - 1e-9} {
            kohma::fail guard_ring "width $width um is below $minimum um, a contact\
                with its diffusion enclosure"
        }
        kohma::check_on_grid guard_ring width $width
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
            kohma::fail guard_ring "net \"$net\" is not a plain port name"
        }
    }
    return $parameters
}

# Draws into the edit cell at the box's own coordinates, so a cell script
# can ring instances it has already placed.
proc kohma::guard_ring_draw {parameters} {
    set parameters [kohma::guard_ring_check $parameters]
    dict with parameters {}
    set inner [lmap value $box {kohma::to_internal $value}]
    set width [kohma::to_internal $width]
    kohma::paint_shapes [kohma::ring_shapes $inner $width $kind]
    lassign $inner x1 y1 x2 y2
    kohma::make_ports [list [list $net m1 [expr {$x1 - $width}] [expr {$y1 - $width}] \
        [expr {$x2 + $width}] $y1]]
    return [list [expr {$x2 - $x1 + 2 * $width}] [expr {$y2 - $y1 + 2 * $width}]]
}
