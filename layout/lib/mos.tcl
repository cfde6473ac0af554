# Finger rows on shared diffusion, and the mos_array, diff_pair and mirror
# generators built from them.  A row is planned as a list of rectangles with
# its drains and sources rising to Metal3 buses above it and one Metal1 gate
# track per device below it, and the diff pair flips its lower row.  Sizes
# are in Magic internal units (5 nm).

namespace eval kohma {
    variable layers {
        nmos {diffusion hvndiff contact hvndc tap ptap}
        pmos {diffusion hvpdiff contact hvpdc tap ntap}
    }
}

# Grid-aligned box around shapes and the Metal3 buses that run across it
proc kohma::bus_box {shapes buses} {
    lassign [kohma::bbox $shapes] x1 y1 x2 y2
    set half_wire [kohma::rule wire_half]
    dict for {name y} $buses {
        set y1 [expr {min($y1, $y - $half_wire)}]
        set y2 [expr {max($y2, $y + $half_wire)}]
    }
    return [list [kohma::floor_grid $x1] [kohma::floor_grid $y1] \
        [kohma::ceil_grid $x2] [kohma::ceil_grid $y2]]
}

# Assign a net to every diffusion strip of a finger pattern.  D marks a
# dummy and any other letter a device.  The strip between two different
# devices must be the common source S.
proc kohma::strip_nets {generator pattern} {
    if {![regexp {^D*([A-Z]+?)D*$} $pattern -> core] || [string first D $core] >= 0} {
        kohma::fail $generator "pattern \"$pattern\" must be capital letters with\
            dummies (D) only at its ends and at least one device"
    }
    set left [expr {[string length $pattern] - [string length [string trimleft $pattern D]]}]
    set right [expr {[string length $pattern] - [string length [string trimright $pattern D]]}]
    set count [string length $core]

    set parities {}
    for {set index 1} {$index < $count} {incr index} {
        if {[string index $core $index] ne [string index $core [expr {$index - 1}]]} {
            dict set parities [expr {$index % 2}] $index
        }
    }
    if {[dict size $parities] > 1} {
        kohma::fail $generator "pattern \"$pattern\" cannot share diffusion: a run of\
            fingers between two other devices needs an even finger count"
    }
    set source [expr {[dict size $parities] ? [lindex [dict keys $parities] 0] : 0}]

    set core_nets {}
    for {set index 0} {$index <= $count} {incr index} {
        if {$index % 2 == $source} {
            lappend core_nets S
        } else {
            set finger [expr {$index == $count ? $index - 1 : $index}]
            lappend core_nets D[string index $core $finger]
        }
    }
    set nets [concat [lrepeat $left [lindex $core_nets 0]] $core_nets \
        [lrepeat $right [lindex $core_nets end]]]
    return $nets
}

# Plan one row.  stubs maps each device letter to {side slot}, where side is
# left or right and slot counts stub positions outward from the end strip.
proc kohma::row_plan {type w l pattern levels stubs} {
    variable layers
    set diffusion [dict get $layers $type diffusion]
    set contact [dict get $layers $type contact]
    set nets [kohma::strip_nets row $pattern]
    set fingers [string length $pattern]
    set shapes {}

    # channel and dogbone
    set gate_to_contact [kohma::rule Cnt.f]
    set low 0
    set high $w
    if {$w < [kohma::rule contact_height]} {
        set gate_to_contact [kohma::rule dogbone_gate_to_contact]
        set low [expr {-(([kohma::rule contact_height] - $w) / 2)}]
        set high [expr {$low + [kohma::rule contact_height]}]
    }
    set half_contact [expr {[kohma::rule Cnt.a] / 2}]
    set pitch [expr {$l + 2 * $gate_to_contact + [kohma::rule Cnt.a]}]
    set enclosure [kohma::rule Cnt.c]

    set strip_x {}
    for {set index 0} {$index <= $fingers} {incr index} {
        lappend strip_x [expr {$index * $pitch}]
    }
    set first [lindex $strip_x 0]
    set last [lindex $strip_x end]
    set edge [expr {$half_contact + $enclosure}]
    lappend shapes [list $diffusion [expr {$first - $edge}] 0 [expr {$last + $edge}] $w]

    # strips: contacts, straps, via1, riser base
    set contact_bottom [expr {min(0, $low) + $enclosure}]
    set contact_top [expr {max($w, $high) - $enclosure}]
    set strap_bottom [expr {$contact_bottom - [kohma::rule M1.c1]}]
    set strap_top [expr {max($contact_top + [kohma::rule M1.c1], $strap_bottom + [kohma::rule strap_min])}]
    set strips {}
    foreach x $strip_x net $nets {
        if {$w < [kohma::rule contact_height]} {
            lappend shapes [list $diffusion [expr {$x - $edge}] $low [expr {$x + $edge}] $high]
        }
        lappend shapes [list $contact [expr {$x - $half_contact}] $contact_bottom \
            [expr {$x + $half_contact}] $contact_top]
        lappend shapes [list m1 [expr {$x - [kohma::rule strap_half]}] $strap_bottom \
            [expr {$x + [kohma::rule strap_half]}] $strap_top]
        lappend shapes [list via1 [expr {$x - [kohma::rule via_half]}] \
            [expr {$strap_bottom + [kohma::rule M1.c1]}] \
            [expr {$x + [kohma::rule via_half]}] [expr {$strap_top - [kohma::rule M1.c1]}]]
        lappend strips [list $x $net $strap_bottom $strap_top]
    }

    # gate levels below the row
    set level_y [dict create]
    set level0 [expr {min(0, $low) - [kohma::rule level_offset]}]
    foreach letter [concat D $levels] index [kohma::range [expr {[llength $levels] + 1}]] {
        dict set level_y $letter [expr {$level0 - $index * [kohma::rule level_pitch]}]
    }

    set finger_x [dict create]
    for {set index 0} {$index < $fingers} {incr index} {
        set letter [string index $pattern $index]
        set x1 [expr {[lindex $strip_x $index] + $half_contact + $gate_to_contact}]
        set center [expr {$x1 + $l / 2}]
        set y [dict get $level_y $letter]
        lappend shapes [list poly $x1 [expr {$y - $half_contact - $enclosure}] \
            [expr {$x1 + $l}] [expr {$w + [kohma::rule Gat.c]}]]
        lappend shapes [list pc [expr {$center - $half_contact}] [expr {$y - $half_contact}] \
            [expr {$center + $half_contact}] [expr {$y + $half_contact}]]
        dict lappend finger_x $letter $center
    }

    # device tracks out to their gate stubs
    set half [kohma::rule strap_half]
    set gates {}
    foreach letter $levels {
        lassign [dict get $stubs $letter] side slot
        set y [dict get $level_y $letter]
        set xs [dict get $finger_x $letter]
        if {$side eq "left"} {
            set stub [expr {$first - $slot * [kohma::rule stub_pitch]}]
        } else {
            set stub [expr {$last + $slot * [kohma::rule stub_pitch]}]
        }
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - $half, $stub - $half - $enclosure)}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $half, $stub + $half + $enclosure)}]
        lappend shapes [list m1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
        lappend shapes [list via1 [expr {$stub - [kohma::rule via_half]}] [expr {$y - [kohma::rule via_half]}] \
            [expr {$stub + [kohma::rule via_half]}] [expr {$y + [kohma::rule via_half]}]]
        dict set gates $letter [list $stub $y]
    }

    # Dummy gates go to their own strips' net, so drain, gate and source
    # share one net and LVS drops them.  Level 0 runs to the end strip,
    # whose strap comes down to meet it.
    if {[dict exists $finger_x D]} {
        set y [dict get $level_y D]
        set middle [expr {($first + $last) / 2}]
        set dummies [dict get $finger_x D]
        foreach x $dummies {
            lappend shapes [list m1 [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]]
        }
        set left [lmap x $dummies {if {$x < $middle} {set x} else continue}]
        set right [lmap x $dummies {if {$x > $middle} {set x} else continue}]
        if {[llength $left]} {
            lappend shapes [list m1 [expr {$first - $half}] [expr {$y - $half}] \
                [expr {$first + $half}] $strap_bottom]
            lappend shapes [list m1 [expr {$first - $half}] [expr {$y - $half}] \
                [expr {[tcl::mathfunc::max {*}$left] + $half}] [expr {$y + $half}]]
        }
        if {[llength $right]} {
            lappend shapes [list m1 [expr {$last - $half}] [expr {$y - $half}] \
                [expr {$last + $half}] $strap_bottom]
            lappend shapes [list m1 [expr {[tcl::mathfunc::min {*}$right] - $half}] \
                [expr {$y - $half}] [expr {$last + $half}] [expr {$y + $half}]]
        }
    }

    return [dict create shapes $shapes strips $strips gates $gates \
        first $first last $last bbox [kohma::bbox $shapes]]
}

proc kohma::range {count} {
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Stubs alternate left and right by level.  On each side the shallowest
# level takes the outermost slot, so no track crosses another's stub.
proc kohma::stub_plan {levels} {
    set sides {left {} right {}}
    foreach letter $levels index [kohma::range [llength $levels]] {
        dict lappend sides [expr {$index % 2 ? "right" : "left"}] $letter
    }
    set stubs [dict create]
    foreach side {left right} {
        set letters [dict get $sides $side]
        set count [llength $letters]
        foreach letter $letters index [kohma::range $count] {
            dict set stubs $letter [list $side [expr {$count - 1 - $index}]]
        }
    }
    return $stubs
}

proc kohma::slots_used {stubs side} {
    set used 0
    dict for {letter plan} $stubs {
        if {[lindex $plan 0] eq $side} {
            incr used
        }
    }
    return $used
}

# Metal2 riser covering y1..y2 (a strip or a via1) out to a bus, with
# via2 on the bus
proc kohma::riser {x y1 y2 bus_y} {
    set half [kohma::rule wire_half]
    set end [expr {[kohma::rule via_half] + [kohma::rule M1.c1]}]
    set bottom [expr {min($y1, $y2, $bus_y - $end)}]
    set top [expr {max($y1, $y2, $bus_y + $end)}]
    return [list \
        [list m2 [expr {$x - $half}] $bottom [expr {$x + $half}] $top] \
        [list via2 [expr {$x - [kohma::rule via_half]}] [expr {$bus_y - [kohma::rule via_half]}] \
            [expr {$x + [kohma::rule via_half]}] [expr {$bus_y + [kohma::rule via_half]}]]]
}

# Metal2 column between two buses, via2 on both
proc kohma::column {x y1 y2} {
    set end [expr {[kohma::rule via_half] + [kohma::rule M1.c1]}]
    return [concat [kohma::riser $x [expr {$y1 - $end}] [expr {$y1 + $end}] $y2] \
        [lrange [kohma::riser $x $y2 $y2 $y1] 1 1]]
}

# Metal2 stub from a gate track (via1 at y) to a bus
proc kohma::stub {x y bus_y} {
    set end [expr {[kohma::rule via_half] + [kohma::rule M1.c1]}]
    return [kohma::riser $x [expr {$y - $end}] [expr {$y + $end}] $bus_y]
}

# Buses on grid lines outward from start, upward for direction 1
proc kohma::bus_lines {start direction names} {
    variable grid
    if {$direction > 0} {
        set y [kohma::ceil_grid $start]
    } else {
        set y [kohma::floor_grid $start]
    }
    set lines [dict create]
    foreach name $names {
        dict set lines $name $y
        incr y [expr {$direction * $grid}]
    }
    return $lines
}

# Flip a planned row, y becoming sum - y
proc kohma::flip_row {row sum} {
    dict set row shapes [kohma::flip_shapes [dict get $row shapes] $sum]
    set strips {}
    foreach strip [dict get $row strips] {
        lassign $strip x net bottom top
        lappend strips [list $x $net [expr {$sum - $top}] [expr {$sum - $bottom}]]
    }
    dict set row strips $strips
    set gates [dict create]
    dict for {letter stub} [dict get $row gates] {
        lassign $stub x y
        dict set gates $letter [list $x [expr {$sum - $y}]]
    }
    dict set row gates $gates
    lassign [dict get $row bbox] x1 y1 x2 y2
    dict set row bbox [list $x1 [expr {$sum - $y2}] $x2 [expr {$sum - $y1}]]
    return $row
}

# Tap ring around the rows, well for pmos, buses across the grid-aligned
# box, and everything moved so the box starts at the origin.  buses maps
# names to grid lines, and ports lists the names to label in order.
proc kohma::finish_cell {type core rows buses ports} {
    variable layers
    set tap [dict get $layers $type tap]

    set front {}
    foreach row $rows {
        lappend front [list box {*}[dict get $row bbox]]
    }
    lassign [kohma::bbox $front] x1 y1 x2 y2
    set margin [kohma::rule pSD.i1]
    set inner [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
        [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
    set ring [kohma::ring_shapes $inner [kohma::rule ring_width] $tap]
    set shapes [concat $core $ring]

    # grid-aligned box holding everything, buses across it
    set half_wire [kohma::rule wire_half]
    lassign [kohma::bus_box $shapes $buses] x0 y0 x3 y3

    set pins {}
    dict for {name y} $buses {
        set rect [list $x0 [expr {$y - $half_wire}] $x3 [expr {$y + $half_wire}]]
        lappend shapes [list m3 {*}$rect]
        dict set pins $name [list m3 {*}$rect]
    }
    lassign $inner a b c d
    set width [kohma::rule ring_width]
    dict set pins B [list m1 [expr {$a - $width}] [expr {$b - $width}] [expr {$c + $width}] $b]

    set shapes [kohma::move_shapes $shapes [expr {-$x0}] [expr {-$y0}]]
    set pin_list {}
    foreach name $ports {
        lassign [dict get $pins $name] layer a b c d
        lappend pin_list [list $name $layer [expr {$a - $x0}] [expr {$b - $y0}] \
            [expr {$c - $x0}] [expr {$d - $y0}]]
    }

    kohma::paint_shapes $shapes
    kohma::make_ports $pin_list
    kohma::fixed_bbox [expr {$x3 - $x0}] [expr {$y3 - $y0}]
    return [list [expr {$x3 - $x0}] [expr {$y3 - $y0}]]
}

# Risers from every strip of a row to its bus
proc kohma::strip_risers {row lines} {
    set shapes {}
    foreach strip [dict get $row strips] {
        lassign $strip x net bottom top
        lappend shapes {*}[kohma::riser $x $bottom $top [dict get $lines $net]]
    }
    return $shapes
}

proc kohma::strap_extent {row which} {
    set values {}
    foreach strip [dict get $row strips] {
        lappend values [lindex $strip [expr {$which eq "top" ? 3 : 2}]]
    }
    return [expr {$which eq "top" ? [tcl::mathfunc::max {*}$values] : [tcl::mathfunc::min {*}$values]}]
}

proc kohma::devices_of {pattern} {
    return [lsort -unique [split [string map {D ""} $pattern] ""]]
}

# single row with source/drain buses above and gate buses below
proc kohma::single_row {type w l pattern gate_nets jumpers ports} {
    set levels [kohma::devices_of $pattern]
    set stubs [kohma::stub_plan $levels]
    set row [kohma::row_plan $type $w $l $pattern $levels $stubs]
    set shapes [dict get $row shapes]

    set sd_nets [lsort -unique [lmap strip [dict get $row strips] {lindex $strip 1}]]
    set sd_nets [concat S [lsearch -all -inline -not $sd_nets S]]
    set top [expr {[kohma::strap_extent $row top] + [kohma::rule bus_clearance]}]
    set sd_lines [kohma::bus_lines $top 1 $sd_nets]
    lappend shapes {*}[kohma::strip_risers $row $sd_lines]

    set deepest [tcl::mathfunc::min {*}[lmap {letter stub} [dict get $row gates] {lindex $stub 1}]]
    set gate_bus_names [lsort -unique [dict values $gate_nets]]
    set gate_lines [kohma::bus_lines [expr {$deepest - [kohma::rule gate_bus_clearance]}] -1 $gate_bus_names]
    dict for {letter stub} [dict get $row gates] {
        lassign $stub x y
        lappend shapes {*}[kohma::stub $x $y [dict get $gate_lines [dict get $gate_nets $letter]]]
    }

    # jumpers join a top bus to a bottom bus outside the left stubs
    set slot [kohma::slots_used $stubs left]
    foreach {upper lower} $jumpers {
        set x [expr {[dict get $row first] - $slot * [kohma::rule stub_pitch]}]
        lappend shapes {*}[kohma::column $x [dict get $sd_lines $upper] [dict get $gate_lines $lower]]
        incr slot
    }

    set buses [dict merge $sd_lines $gate_lines]
    return [kohma::finish_cell $type $shapes [list $row] $buses $ports]
}

# mos_array

proc kohma::mos_array_defaults {} {
    return {type "" w "" l "" pattern ""}
}

proc kohma::mos_array_check {parameters} {
    set parameters [kohma::merge_parameters mos_array [kohma::mos_array_defaults] \
        $parameters {type w l pattern}]
    dict with parameters {
        kohma::check_type mos_array $type
        kohma::check_size mos_array $type $w $l
        kohma::strip_nets mos_array $pattern
    }
    return $parameters
}

proc kohma::mos_array_ports {pattern} {
    set ports {}
    foreach letter [kohma::devices_of $pattern] {
        lappend ports D$letter G$letter
    }
    return [concat $ports S B]
}

proc kohma::mos_array_draw {parameters} {
    set parameters [kohma::mos_array_check $parameters]
    dict with parameters {}
    set gate_nets [dict create]
    foreach letter [kohma::devices_of $pattern] {
        dict set gate_nets $letter G$letter
    }
    return [kohma::single_row $type [kohma::to_internal $w] [kohma::to_internal $l] \
        $pattern $gate_nets {} [kohma::mos_array_ports $pattern]]
}

# mirror: reference A with two fingers in the middle, output B with
# 2 * ratio fingers split on both sides

proc kohma::mirror_defaults {} {
    return {type "" w "" l "" ratio "" dummies 1 diode 1}
}

proc kohma::mirror_check {parameters} {
    set parameters [kohma::merge_parameters mirror [kohma::mirror_defaults] \
        $parameters {type w l ratio dummies diode}]
    dict with parameters {
        kohma::check_type mirror $type
        kohma::check_size mirror $type $w $l
        kohma::check_count mirror ratio $ratio 1
        kohma::check_count mirror dummies $dummies 0
        if {$diode ni {0 1}} {
            kohma::fail mirror "diode must be 0 or 1, got \"$diode\""
        }
    }
    return $parameters
}

proc kohma::mirror_pattern {ratio dummies} {
    set side [string repeat B $ratio]
    set ends [string repeat D $dummies]
    return $ends${side}AA$side$ends
}

proc kohma::mirror_ports {diode} {
    return [expr {$diode ? {DA DB S B} : {G DA DB S B}}]
}

proc kohma::mirror_draw {parameters} {
    set parameters [kohma::mirror_check $parameters]
    dict with parameters {}
    set pattern [kohma::mirror_pattern $ratio $dummies]
    set jumpers [expr {$diode ? {DA G} : {}}]
    return [kohma::single_row $type [kohma::to_internal $w] [kohma::to_internal $l] \
        $pattern {A G B G} $jumpers [kohma::mirror_ports $diode]]
}

# diff_pair: rows ABBA... and BAAB..., gate sides facing each other, gate
# buses between them, drain and source buses outside (DA, S, DB outward),
# joined on both ends

proc kohma::diff_pair_defaults {} {
    return {type "" w "" l "" fingers "" dummies 1}
}

proc kohma::diff_pair_check {parameters} {
    set parameters [kohma::merge_parameters diff_pair [kohma::diff_pair_defaults] \
        $parameters {type w l fingers dummies}]
    dict with parameters {
        kohma::check_type diff_pair $type
        kohma::check_size diff_pair $type $w $l
        kohma::check_count diff_pair fingers $fingers 2
        if {$fingers % 2} {
            kohma::fail diff_pair "fingers must be even for the two-row common\
                centroid, got $fingers"
        }
        kohma::check_count diff_pair dummies $dummies 0
    }
    return $parameters
}

proc kohma::diff_pair_rows {fingers dummies} {
    set core [string range [string repeat ABBA [expr {$fingers / 4 + 1}]] 0 [expr {$fingers - 1}]]
    set ends [string repeat D $dummies]
    return [list $ends$core$ends $ends[string map {A B B A} $core]$ends]
}

proc kohma::diff_pair_draw {parameters} {
    set parameters [kohma::diff_pair_check $parameters]
    dict with parameters {}
    set w [kohma::to_internal $w]
    set l [kohma::to_internal $l]
    lassign [kohma::diff_pair_rows $fingers $dummies] pattern1 pattern2
    set stubs {A {left 0} B {right 0}}

    # upper row, gate side down
    set upper [kohma::row_plan $type $w $l $pattern1 {A B} $stubs]
    set deepest [lindex [dict get $upper gates B] 1]
    set gate_lines [kohma::bus_lines [expr {$deepest - [kohma::rule gate_bus_clearance]}] -1 {GA GB}]

    # Lower row flipped, with its levels in the other order so each device
    # has one near and one far gate track, and its deepest level 0.3 um
    # below GB.
    set lower [kohma::row_plan $type $w $l $pattern2 {B A} $stubs]
    set sum [expr {[dict get $gate_lines GB] - [kohma::rule gate_bus_clearance] \
        + [lindex [dict get $lower gates A] 1]}]
    set lower [kohma::flip_row $lower $sum]

    set shapes [concat [dict get $upper shapes] [dict get $lower shapes]]
    # The source bus runs between the two drain buses and shields them
    # from each other, because drain-to-drain coupling loads a folded
    # cascode's folding nodes twice over in differential mode.
    set top_lines [kohma::bus_lines [expr {[kohma::strap_extent $upper top] + [kohma::rule bus_clearance]}] \
        1 {DA S DB}]
    set bottom_lines [kohma::bus_lines [expr {[kohma::strap_extent $lower bottom] - [kohma::rule bus_clearance]}] \
        -1 {DA S DB}]
    lappend shapes {*}[kohma::strip_risers $upper $top_lines]
    lappend shapes {*}[kohma::strip_risers $lower $bottom_lines]

    # gate stubs run from the upper row's level to the lower row's level
    foreach letter {A B} {
        lassign [dict get $upper gates $letter] x y_upper
        lassign [dict get $lower gates $letter] x y_lower
        set end [expr {[kohma::rule via_half] + [kohma::rule M1.c1]}]
        lappend shapes {*}[kohma::riser $x [expr {$y_lower - $end}] [expr {$y_upper + $end}] \
            [dict get $gate_lines G$letter]]
    }

    # source and drain joins outside the gate stubs
    set pitch [kohma::rule stub_pitch]
    set first [dict get $upper first]
    set last [dict get $upper last]
    foreach {net x} [list DA [expr {$first - $pitch}] S [expr {$first - 2 * $pitch}] \
                         DB [expr {$last + $pitch}] S [expr {$last + 2 * $pitch}]] {
        lappend shapes {*}[kohma::column $x [dict get $top_lines $net] [dict get $bottom_lines $net]]
    }

    set buses [dict merge $top_lines $gate_lines]
    dict for {name y} $bottom_lines {
        dict set buses ${name}_lower $y
    }
    return [kohma::finish_cell $type $shapes [list $upper $lower] $buses {DA GA DB GB S B}]
}
