# cap_array: unit cap_cmim capacitors in a common-centroid grid with a ring
# of dummy units.  Each unit's bottom plate is its own Metal5 square and its
# top plate is Magic's mimcc (the MIM and its Vmim cuts in one layer) under
# TopMetal1.  Both plates drop to Metal4 buses in the channels between unit
# rows, and Metal3 columns on the left join each net's buses.  With a common
# top, the top plates are one TopMetal1 sheet instead and only the bottom
# plates and the dummies drop.  Except with a common bottom, the buses of
# different nets are kept apart by grounded DUM lines.

proc kohma::cap_array_defaults {} {
    return {unit "" groups "" dummies 1 common ""}
}

proc kohma::cap_array_check {parameters} {
    set parameters [kohma::merge_parameters cap_array [kohma::cap_array_defaults] \
        $parameters {unit groups dummies}]
    dict with parameters {
        kohma::check_number cap_array unit $unit
        set minimum [kohma::rule_um mim_min]
        if {$unit < $minimum - 1e-9} {
            kohma::fail cap_array "unit $unit um is below the MIM minimum of\
                $minimum um (MIM.a width [kohma::rule_um MIM.a] um,\
                MIM.f area [kohma::rule_um MIM.f] um2)"
        }
        kohma::check_on_grid cap_array unit $unit
        if {[catch {llength $groups} count] || $count == 0} {
            kohma::fail cap_array "groups must be a list of unit counts, got \"$groups\""
        }
        foreach size $groups {
            if {![string is integer -strict $size]} {
                kohma::fail cap_array "group size \"$size\" is not an integer"
            }
            if {$size < 1} {
                kohma::fail cap_array "group size $size must be at least 1 unit"
            }
        }
        kohma::check_count cap_array dummies $dummies 0
        if {$common ni {"" bottom top}} {
            kohma::fail cap_array "common must be empty, bottom or top, got \"$common\""
        }
        if {$common eq "top"} {
            kohma::cap_top_links [kohma::cap_grid $groups $dummies]
        }
    }
    return $parameters
}

# net names of the top and bottom plate of group index
proc kohma::cap_nets {index common} {
    set top [expr {$common eq "top" ? "T" : "T$index"}]
    set bottom [expr {$common eq "bottom" ? "B" : "B$index"}]
    return [list $top $bottom]
}

proc kohma::cap_array_ports {groups common} {
    if {$common eq "top"} {
        set ports [lmap index [kohma::range [llength $groups]] {set index B$index}]
        return [concat $ports T DUM]
    }
    set ports {}
    foreach size $groups index [kohma::range [llength $groups]] {
        if {$common eq "bottom"} {
            lappend ports T$index
        } else {
            lappend ports T$index B$index
        }
    }
    if {$common eq "bottom"} {
        lappend ports B
    }
    return [concat $ports DUM]
}

# Core grid: near square, odd in both directions when a group is odd so
# that one odd group can take the centre slot.
proc kohma::cap_core_size {groups} {
    set total [tcl::mathop::+ {*}$groups]
    set odd [llength [lmap size $groups {if {$size % 2} {set size} else continue}]]
    set columns [expr {int(ceil(sqrt($total)))}]
    if {$odd && $columns % 2 == 0} {
        incr columns
    }
    set rows [expr {int(ceil(double($total) / $columns))}]
    if {$odd && $rows % 2 == 0} {
        incr rows
    }
    return [list $columns $rows]
}

# Placement rule.  Core slots are paired with their point reflection
# through the grid centre and the pairs are dealt out from the centre
# outward, each to the group with the largest share of pairs still to
# place.  A group of even size is then centred exactly.  The first odd
# group takes the centre slot when the core has one; any further odd group
# takes half of the next free pair, so its centroid is off by at most a
# pitch.  Slots left over are dummies.  Returns a dict of {column row} to
# group index, -1 for a dummy.
proc kohma::cap_placement {groups} {
    lassign [kohma::cap_core_size $groups] columns rows
    set pairs {}
    set centre {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mate [list [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]]
            set slot [list $column $row]
            if {$slot eq $mate} {
                set centre $slot
                continue
            }
            if {[lindex $mate 1] < $row || ([lindex $mate 1] == $row && [lindex $mate 0] < $column)} {
                continue
            }
            set dx [expr {2 * $column - $columns + 1}]
            set dy [expr {2 * $row - $rows + 1}]
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] $row $column $slot $mate]
        }
    }
    set pairs [lsort -integer -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $pairs]]]

    set place [dict create]
    set singles {}
    set left {}
    foreach size $groups index [kohma::range [llength $groups]] {
        dict set left $index [expr {$size / 2}]
        if {$size % 2} {
            lappend singles $index
        }
    }
    if {$centre ne "" && [llength $singles]} {
        dict set place $centre [lindex $singles 0]
        set singles [lrange $singles 1 end]
    }

    set free {}
    foreach pair $pairs {
        lassign $pair distance row column slot mate
        set best -1
        set share 0.0
        dict for {index count} $left {
            set total [expr {[lindex $groups $index] / 2}]
            if {$count > 0 && double($count) / $total > $share + 1e-12} {
                set best $index
                set share [expr {double($count) / $total}]
            }
        }
        if {$best < 0} {
            lappend free $slot $mate
            continue
        }
        dict set place $slot $best
        dict set place $mate $best
        dict incr left $best -1
    }
    foreach index $singles {
        dict set place [lindex $free 0] $index
        set free [lrange $free 1 end]
    }
    foreach slot [concat $free [expr {$centre ne "" && ![dict exists $place $centre] ? [list $centre] : {}}]] {
        dict set place $slot -1
    }
    return [dict create columns $columns rows $rows place $place]
}

# whole grid with the dummy ring, {column row} to group index or -1
proc kohma::cap_grid {groups dummies} {
    set core [kohma::cap_placement $groups]
    set columns [expr {[dict get $core columns] + 2 * $dummies}]
    set rows [expr {[dict get $core rows] + 2 * $dummies}]
    set place [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set key [list [expr {$column - $dummies}] [expr {$row - $dummies}]]
            if {[dict exists $core place $key]} {
                dict set place [list $column $row] [dict get $core place $key]
            } else {
                dict set place [list $column $row] -1
            }
        }
    }
    return [dict create columns $columns rows $rows place $place]
}

proc kohma::cap_unit_nets {group common} {
    if {$group < 0} {
        return {DUM DUM}
    }
    return [kohma::cap_nets $group $common]
}

# Net of a Metal4 line.  A shield line between two bottom-plate buses is
# on DUM.
proc kohma::cap_line_net {key} {
    return [expr {[string match shield* $key] ? "DUM" : $key}]
}

# Line keys of a channel, bottom up, from the nets in the order wanted:
# a shield line goes between every two neighbours that are not DUM.
proc kohma::cap_shielded_lines {nets order} {
    set keys {}
    set count 0
    foreach net $order {
        if {$net ni $nets} {
            continue
        }
        if {[llength $keys] && $net ne "DUM" && [lindex $keys end] ne "DUM"} {
            lappend keys shield[incr count]
        }
        lappend keys $net
    }
    return $keys
}

# Offsets of lines or columns from the first, in order.  A top-plate line
# gets a wider gap to its neighbours, because its capacitance to them
# loads the integrator's summing node.
proc kohma::cap_line_offsets {keys} {
    set offsets {}
    set offset 0
    set previous ""
    foreach key $keys {
        if {$previous ne ""} {
            incr offset [kohma::rule bus_pitch]
            if {[regexp {^T[0-9]+$} $key] || [regexp {^T[0-9]+$} $previous]} {
                incr offset [kohma::rule top_gap]
            }
        }
        lappend offsets $offset
        set previous $key
    }
    return $offsets
}

# Channel order of a shielded array.  A common top has the DUM bus lowest
# and its bottom-plate buses above.  Per group, the top-plate buses go low
# in the channel, next to the row below whose tops drop into it, and the
# bottom-plate buses high, next to the row above.  The DUM bus between
# them separates the two sides, and no plate stub crosses a bus of the
# other side.
proc kohma::cap_line_order {groups common} {
    set indices [kohma::range [llength $groups]]
    if {$common eq "top"} {
        return [concat DUM [lmap index $indices {set index B$index}]]
    }
    return [concat [lmap index $indices {set index T$index}] DUM \
        [lmap index $indices {set index B$index}]]
}

# Metal3 columns on the left edge, a DUM shield between every two nets
proc kohma::cap_column_order {groups common} {
    set nets {}
    foreach index [kohma::range [llength $groups]] {
        if {$index > 0} {
            lappend nets DUM
        }
        if {$common ne "top"} {
            lappend nets T$index DUM
        }
        lappend nets B$index
    }
    return [concat $nets DUM]
}

# TopMetal1 links that join the top plates of a common top.  Neighbours in
# a row are always joined.  Rows are joined by one link per channel, as far
# right as it can go, unless they are joined already.  Returns {row column}
# and {column row} lists of the row and channel links.
proc kohma::cap_top_links {grid} {
    set columns [dict get $grid columns]
    set rows [dict get $grid rows]
    set place [dict get $grid place]
    set parent [dict create]
    set row_links {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[dict get $place [list $column $row]] < 0} {
                continue
            }
            set left [list [expr {$column - 1}] $row]
            if {[dict exists $place $left] && [dict get $place $left] >= 0} {
                dict set parent [list $column $row] [kohma::cap_root $parent $left]
                lappend row_links [list $row [expr {$column - 1}]]
            } else {
                dict set parent [list $column $row] [list $column $row]
            }
        }
    }
    set channel_links {}
    for {set row 0} {$row < $rows - 1} {incr row} {
        for {set column [expr {$columns - 1}]} {$column >= 0} {incr column -1} {
            set below [list $column $row]
            set above [list $column [expr {$row + 1}]]
            if {[dict get $place $below] < 0 || [dict get $place $above] < 0} {
                continue
            }
            set a [kohma::cap_root $parent $below]
            set b [kohma::cap_root $parent $above]
            if {$a ne $b} {
                dict set parent $b $a
                lappend channel_links [list $column $row]
            }
        }
    }
    set roots [lsort -unique [lmap slot [dict keys $parent] {kohma::cap_root $parent $slot}]]
    if {[llength $roots] > 1} {
        kohma::fail cap_array "the spare slots split the common top into\
            [llength $roots] parts"
    }
    return [list $row_links $channel_links]
}

proc kohma::cap_root {parent slot} {
    while {[dict get $parent $slot] ne $slot} {
        set slot [dict get $parent $slot]
    }
    return $slot
}

proc kohma::cap_array_draw {parameters} {
    set parameters [kohma::cap_array_check $parameters]
    dict with parameters {}
    set grid [kohma::cap_grid $groups $dummies]
    set sizes [kohma::cap_sizes [kohma::to_internal $unit]]

    set channels [kohma::cap_channel_nets $grid $groups $common]
    lassign [kohma::cap_rows $channels $sizes] buses plate_y top_y
    lassign [kohma::cap_units $grid $common $sizes $buses $plate_y] shapes drops sheet
    lassign [kohma::cap_drop_vias $drops] vias reach
    lappend shapes {*}$vias

    set right [expr {([dict get $grid columns] - 1) * [dict get $sizes pitch_x] + [dict get $sizes plate]}]
    if {$common eq "bottom"} {
        set nets [kohma::cap_array_ports $groups $common]
        set offsets [lmap net $nets index [kohma::range [llength $nets]] {
            expr {$index * [kohma::rule bus_pitch]}
        }]
        set ends [lmap lines $buses {
            dict map {key y} $lines {set right}
        }]
    } else {
        set nets [kohma::cap_column_order $groups $common]
        set offsets [kohma::cap_line_offsets $nets]
        set ends [kohma::cap_line_ends $buses $reach $right]
    }
    lassign [kohma::cap_columns $nets $offsets $buses $ends $top_y [expr {$common ne "bottom"}]] \
        column_shapes pins
    lappend shapes {*}$column_shapes

    if {$common eq "top"} {
        lassign [kohma::cap_top_sheet $grid $sheet] sheet_shapes pin
        lappend shapes {*}$sheet_shapes
        set pins [linsert $pins end-1 [list T m6 {*}$pin]]
    }
    return [kohma::cap_array_finish $shapes $pins]
}

# Unit and pitch sizes, internal units.  The drawn via5 is taller than
# TV1.a because the Vmim-to-TopVia1 gap sets its height, and TopMetal1
# spacing sets how far the next row's MIM stays above the top-plate drop.
# Heights are above a plate's top edge.
proc kohma::cap_sizes {side} {
    set enclosure [kohma::rule MIM.c]
    set plate [expr {$side + 2 * $enclosure}]
    set tm1 [expr {max($side, [kohma::rule TM1.a])}]
    set pitch_x [expr {max($plate + [kohma::rule m5_space], $tm1 + [kohma::rule TM1.b])}]
    set via5_bottom [expr {[kohma::rule mimcc_to_via5] - $enclosure}]
    set via5_top [expr {$via5_bottom + [kohma::rule via5]}]
    return [dict create side $side plate $plate tm1 $tm1 \
        overhang [expr {($tm1 - $side) / 2}] \
        pitch_x [expr {$pitch_x + $pitch_x % 2}] \
        via5_bottom $via5_bottom via5_top $via5_top \
        tm1_top [expr {$via5_top + [kohma::rule TV1.d]}]]
}

# Line keys of every channel, channel c lying below row c: the top plates
# of the row below and the bottom plates of the row above
proc kohma::cap_channel_nets {grid groups common} {
    set columns [dict get $grid columns]
    set rows [dict get $grid rows]
    set place [dict get $grid place]
    set order [kohma::cap_array_ports $groups $common]
    set channels {}
    for {set channel 0} {$channel <= $rows} {incr channel} {
        set nets {}
        for {set column 0} {$column < $columns} {incr column} {
            if {$channel > 0} {
                set net [lindex [kohma::cap_unit_nets [dict get $place [list $column [expr {$channel - 1}]]] $common] 0]
                if {$net ne "T"} {
                    lappend nets $net
                }
            }
            if {$channel < $rows} {
                lappend nets [lindex [kohma::cap_unit_nets [dict get $place [list $column $channel]] $common] 1]
            }
        }
        if {$common ne "bottom"} {
            lappend channels [kohma::cap_shielded_lines $nets [kohma::cap_line_order $groups $common]]
        } else {
            lappend channels [lmap net $order {if {$net in $nets} {set net} else continue}]
        }
    }
    return $channels
}

# Rows upward: each channel's bus heights, then the row's plates.  Returns
# the buses of every channel, the bottom of every row's plates and the top.
proc kohma::cap_rows {channels sizes} {
    dict with sizes {}
    set rows [expr {[llength $channels] - 1}]
    set buses {}
    set plate_y {}
    set y 0
    foreach nets $channels channel [kohma::range [llength $channels]] {
        set start [expr {$channel > 0 ? $y + $via5_top + [kohma::rule bus_margin] : $y}]
        set lines [dict create]
        set offsets [kohma::cap_line_offsets $nets]
        foreach net $nets offset $offsets {
            dict set lines $net [expr {$start + $offset}]
        }
        lappend buses $lines
        set last [expr {$start + [lindex [concat 0 $offsets] end]}]
        if {$channel == $rows} {
            set y [expr {max($last, $y + $tm1_top)}]
            break
        }
        set bottom [expr {$last + max([kohma::rule bus_margin], \
            [kohma::rule top_stub] / 2 + [kohma::rule m5_space])}]
        if {$channel > 0} {
            set clear [expr {$y + $tm1_top + [kohma::rule TM1.b] + $overhang - [kohma::rule MIM.c]}]
            set bottom [expr {max($bottom, $clear)}]
        }
        lappend plate_y $bottom
        set y [expr {$bottom + $plate}]
    }
    return [list $buses $plate_y $y]
}

# Every unit's plates with their drops to the buses.  Returns the shapes,
# the drops as {x bus channel net}, and the TopMetal1 squares of a common
# top by {column row}.
proc kohma::cap_units {grid common sizes buses plate_y} {
    dict with sizes {}
    set enclosure [kohma::rule MIM.c]
    set tm1_width [kohma::rule TM1.a]
    set via5 [kohma::rule via5]
    set stub_b [expr {[kohma::rule bottom_stub] / 2}]
    set stub_t [expr {[kohma::rule top_stub] / 2}]
    set shapes {}
    set drops {}
    set sheet [dict create]
    for {set row 0} {$row < [dict get $grid rows]} {incr row} {
        set y0 [lindex $plate_y $row]
        for {set column 0} {$column < [dict get $grid columns]} {incr column} {
            set group [dict get $grid place [list $column $row]]
            lassign [kohma::cap_unit_nets $group $common] top bottom
            set x0 [expr {$column * $pitch_x}]
            set mx [expr {$x0 + $enclosure}]
            set my [expr {$y0 + $enclosure}]
            set centre [expr {$mx + $side / 2}]
            lappend shapes [list m5 $x0 $y0 [expr {$x0 + $plate}] [expr {$y0 + $plate}]]
            lappend shapes [list mimcc $mx $my [expr {$mx + $side}] [expr {$my + $side}]]
            set plate_top [expr {$y0 + $plate}]
            lappend shapes [list m6 [expr {$centre - $tm1 / 2}] [expr {$my - $overhang}] \
                [expr {$centre + $tm1 / 2}] [expr {$my + $side + $overhang}]]
            if {$top eq "T"} {
                # The square alone is the top plate here, so it is made a
                # full TopMetal1 width tall when an odd unit side leaves it
                # one step short.
                set square [list [expr {$centre - $tm1 / 2}] [expr {$my - $overhang}] \
                    [expr {$centre + $tm1 / 2}] [expr {$my - $overhang + $tm1}]]
                lappend shapes [list m6 {*}$square]
                dict set sheet [list $column $row] $square
            } else {
                lappend shapes [list m6 [expr {$centre - $tm1_width / 2}] $my \
                    [expr {$centre + $tm1_width / 2}] [expr {$plate_top + $tm1_top}]]
                lappend shapes [list via5 [expr {$centre - $via5 / 2}] [expr {$plate_top + $via5_bottom}] \
                    [expr {$centre + $via5 / 2}] [expr {$plate_top + $via5_top}]]

                # top plate down to its bus in the channel above
                set bus [dict get [lindex $buses [expr {$row + 1}]] $top]
                lappend shapes [list m5 [expr {$centre - $stub_t}] [expr {$plate_top + $via5_bottom}] \
                    [expr {$centre + $stub_t}] [expr {max($plate_top + $via5_top, $bus + $stub_t)}]]
                lappend drops [list $centre $bus [expr {$row + 1}] $top]
            }

            # bottom plate down to its bus in the channel below
            set bus [dict get [lindex $buses $row] $bottom]
            lappend shapes [list m5 $x0 [expr {$bus - $stub_b}] [expr {$x0 + 2 * $stub_b}] $y0]
            lappend drops [list [expr {$x0 + $stub_b}] $bus $row $bottom]
        }
    }
    return [list $shapes $drops $sheet]
}

# A via4 at every drop, and how far right each channel's line of a net
# must reach to take its drops
proc kohma::cap_drop_vias {drops} {
    set half_bus [expr {[kohma::rule bus_width] / 2}]
    set half_via [expr {[kohma::rule via] / 2}]
    set shapes {}
    set reach [dict create]
    foreach drop $drops {
        lassign $drop x bus channel net
        set end [expr {$x + $half_bus}]
        if {![dict exists $reach $channel $net] || [dict get $reach $channel $net] < $end} {
            dict set reach $channel $net $end
        }
        lappend shapes [list via4 [expr {$x - $half_via}] [expr {$bus - $half_via}] \
            [expr {$x + $half_via}] [expr {$bus + $half_via}]]
    }
    return [list $shapes $reach]
}

# Right ends of the lines of a shielded array, channel by channel.  A plate
# bus ends at its last drop and a shield line with the shorter of its two
# neighbours, so only the DUM bus runs the full width of a channel.
proc kohma::cap_line_ends {buses reach right} {
    set ends {}
    foreach lines $buses channel [kohma::range [llength $buses]] {
        set ends_here [dict create]
        dict for {key y} $lines {
            if {$key eq "DUM"} {
                dict set ends_here $key $right
            } elseif {![string match shield* $key]} {
                dict set ends_here $key [dict get $reach $channel $key]
            }
        }
        set keys [dict keys $lines]
        foreach key $keys index [kohma::range [llength $keys]] {
            if {[string match shield* $key]} {
                dict set ends_here $key [expr {min([dict get $ends_here [lindex $keys [expr {$index - 1}]]], \
                    [dict get $ends_here [lindex $keys [expr {$index + 1}]]])}]
            }
        }
        lappend ends $ends_here
    }
    return $ends
}

# Metal3 columns on the left edge at the given offsets, each joined by
# via3 to every line of its net, with the last DUM column as the port.
# Every net but DUM draws its own lines from its column.  The DUM lines
# are drawn once, by the last DUM column, and in a shielded array they
# start at the first column so that every shield column can tap them.
proc kohma::cap_columns {nets offsets buses ends top_y shielded} {
    set bus_pitch [kohma::rule bus_pitch]
    set half_bus [expr {[kohma::rule bus_width] / 2}]
    set half_via [expr {[kohma::rule via] / 2}]
    set first [expr {-[kohma::rule column_gap] - [lindex $offsets end]}]
    set bottom_y [expr {-$bus_pitch}]
    set top_edge [expr {$top_y + $bus_pitch}]
    set last_dum [lsearch -exact -all $nets DUM]
    set last_dum [lindex $last_dum end]
    set shapes {}
    set pins {}

    foreach net $nets index [kohma::range [llength $nets]] offset $offsets {
        set x [expr {$first + $offset}]
        set rect [list [expr {$x - $half_bus}] $bottom_y [expr {$x + $half_bus}] $top_edge]
        lappend shapes [list m3 {*}$rect]
        set drawn [expr {$net ne "DUM" || $index == $last_dum}]
        if {$drawn} {
            lappend pins [list $net m3 {*}$rect]
        }
        foreach lines $buses line_ends $ends {
            dict for {key y} $lines {
                if {[kohma::cap_line_net $key] ne $net} {
                    continue
                }
                set start [expr {$net eq "DUM" && $shielded ? $first : $x}]
                if {$drawn} {
                    lappend shapes [list m4 [expr {$start - $half_bus}] [expr {$y - $half_bus}] \
                        [dict get $line_ends $key] [expr {$y + $half_bus}]]
                }
                lappend shapes [list via3 [expr {$x - $half_via}] [expr {$y - $half_via}] \
                    [expr {$x + $half_via}] [expr {$y + $half_via}]]
            }
        }
    }
    return [list $shapes $pins]
}

# TopMetal1 links of a common top between the units' squares.  Returns the shapes
# and the port box, the square of the last unit in the top core row.
proc kohma::cap_top_sheet {grid sheet} {
    lassign [kohma::cap_top_links $grid] row_links channel_links
    set shapes {}
    foreach link $row_links {
        lassign $link row column
        lassign [dict get $sheet [list $column $row]] x1 y1 x2 y2
        lassign [dict get $sheet [list [expr {$column + 1}] $row]] a b c d
        lappend shapes [list m6 $x2 $y1 $a $y2]
    }
    foreach link $channel_links {
        lassign $link column row
        lassign [dict get $sheet [list $column $row]] x1 y1 x2 y2
        lassign [dict get $sheet [list $column [expr {$row + 1}]]] a b c d
        lappend shapes [list m6 $x1 $y2 $x2 $b]
    }
    set last [lindex [lsort -integer -index 1 [lsort -integer -index 0 [dict keys $sheet]]] end]
    return [list $shapes [dict get $sheet $last]]
}

# Paint in a grid-aligned box from the origin, then the ports.  Returns the
# size in internal units.
proc kohma::cap_array_finish {shapes pins} {
    lassign [kohma::bbox $shapes] x1 y1 x2 y2
    set x0 [kohma::floor_grid $x1]
    set y0 [kohma::floor_grid $y1]
    set x3 [kohma::ceil_grid $x2]
    set y3 [kohma::ceil_grid $y2]
    # Cuts go last, because metal painted over a cut replaces it.
    set metals [lsearch -all -inline -not -regexp -index 0 $shapes {^via}]
    set cuts [lsearch -all -inline -regexp -index 0 $shapes {^via}]
    kohma::paint_shapes [kohma::move_shapes [concat $metals $cuts] [expr {-$x0}] [expr {-$y0}]]
    set moved {}
    foreach pin $pins {
        lassign $pin name layer a b c d
        lappend moved [list $name $layer [expr {$a - $x0}] [expr {$b - $y0}] \
            [expr {$c - $x0}] [expr {$d - $y0}]]
    }
    kohma::make_ports $moved
    kohma::fixed_bbox [expr {$x3 - $x0}] [expr {$y3 - $y0}]
    return [list [expr {$x3 - $x0}] [expr {$y3 - $y0}]]
}
