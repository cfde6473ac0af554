# cap_array: refused parameters, placement, netlist and cells

package require tcltest 2.5
namespace import -force ::tcltest::*

set cases {
    unit-below-minimum
        {unit 1.14 groups {1 2}}
        {cap_array: unit 1.14 um is below the MIM minimum of 1.145 um*}
    unit-off-grid
        {unit 2.002 groups {1 2}}
        {cap_array: unit 2.002 um is off the 0.005 um grid}
    unit-not-a-number
        {unit big groups {1 2}}
        {cap_array: unit must be a number in um, got "big"}
    groups-empty
        {unit 2 groups {}}
        {cap_array: parameter groups is missing}
    groups-blank
        {unit 2 groups { }}
        {cap_array: groups must be a list of unit counts, got " "}
    groups-not-integer
        {unit 2 groups {1 2.5}}
        {cap_array: group size "2.5" is not an integer}
    groups-not-a-list
        {unit 2 groups "\{1 2"}
        {cap_array: groups must be a list of unit counts*}
    group-of-zero
        {unit 2 groups {4 0 2}}
        {cap_array: group size 0 must be at least 1 unit}
    dummies-negative
        {unit 2 groups {1 2} dummies -1}
        {cap_array: dummies must be at least 0, got -1}
    common-unknown
        {unit 2 groups {1 2} common side}
        {cap_array: common must be empty, bottom or top, got "side"}
    common-both
        {unit 2 groups {1 2} common {top bottom}}
        {cap_array: common must be empty, bottom or top, got "top bottom"}
    missing-unit
        {groups {1 2}}
        {cap_array: parameter unit is missing}
    unknown-key
        {unit 2 groups {1 2} w 2}
        {cap_array: unknown parameter "w"*}
}

foreach {name parameters message} $cases {
    test cap-check-$name "cap_array check refuses $name" -body {
        kohma::cap_array_check $parameters
    } -returnCodes error -match glob -result $message

    test cap-make-$name "cap_array with $name leaves no cell" -body {
        set cell [test::fresh bad_cap]
        list [catch {kohma::make $cell cap_array $parameters}] [test::exists $cell]
    } -result {1 0}
}

# centroid of every group in pitches from the core centre
proc test::centroids {groups} {
    set core [kohma::cap_placement $groups]
    set cx [expr {([dict get $core columns] - 1) / 2.0}]
    set cy [expr {([dict get $core rows] - 1) / 2.0}]
    set sums {}
    dict for {slot group} [dict get $core place] {
        lassign $slot column row
        dict lappend sums $group [list [expr {$column - $cx}] [expr {$row - $cy}]]
    }
    set result {}
    foreach index [lsort -integer [dict keys $sums]] {
        if {$index < 0} {
            continue
        }
        set points [dict get $sums $index]
        set x [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / [llength $points]}]
        set y [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / [llength $points]}]
        lappend result [llength $points] [format %.2f $x] [format %.2f $y]
    }
    return $result
}

test cap-centroid-binary {a 5-bit array is centred, the single unit in the middle} -body {
    test::centroids {1 2 4 8 16}
} -result {1 0.00 0.00 2 0.00 0.00 4 0.00 0.00 8 0.00 0.00 16 0.00 0.00}

test cap-centroid-three {three even groups are centred exactly} -body {
    test::centroids {16 16 10}
} -result {16 0.00 0.00 16 0.00 0.00 10 0.00 0.00}

test cap-centroid-two-odd {a second odd group is off by less than a pitch} -body {
    set result [test::centroids {3 5}]
    list [lindex $result 0] [lindex $result 3] \
        [expr {abs([lindex $result 4]) < 1 && abs([lindex $result 5]) < 1}]
} -result {3 5 1}

test cap-core-size {an odd group makes the core odd both ways} -body {
    list [kohma::cap_core_size {1 2 4 8 16}] [kohma::cap_core_size {16 16 10}] \
        [kohma::cap_core_size {1 2 4 8}]
} -result {{7 5} {7 6} {5 3}}

test cap-netlist {one cap_cmim line per group, top plate first} -body {
    kohma::cap_array_netlist cap_a {unit 4.03 groups {1 2 4 8}}
} -result {* cap_array unit 4.03 groups {1 2 4 8} dummies 1 common {}
.subckt cap_a T0 B0 T1 B1 T2 B2 T3 B3 DUM
XC0 T0 B0 cap_cmim w=4.03u l=4.03u m=1
XC1 T1 B1 cap_cmim w=4.03u l=4.03u m=2
XC2 T2 B2 cap_cmim w=4.03u l=4.03u m=4
XC3 T3 B3 cap_cmim w=4.03u l=4.03u m=8
.ends
}

test cap-netlist-common {a shared bottom plate is one port B} -body {
    set text [kohma::cap_array_netlist cap_b {unit 1.145 groups {1 2} common bottom}]
    list [test::subckt_ports $text] [lsearch -all -inline -glob [split $text \n] XC*]
} -result {{T0 T1 B DUM} {{XC0 T0 B cap_cmim w=1.145u l=1.145u m=1} {XC1 T1 B cap_cmim w=1.145u l=1.145u m=2}}}

test cap-netlist-top {a shared top plate is one port T after the bottom plates} -body {
    set text [kohma::cap_array_netlist cap_t {unit 1.145 groups {1 2} common top}]
    list [test::subckt_ports $text] [lsearch -all -inline -glob [split $text \n] XC*]
} -result {{B0 B1 T DUM} {{XC0 T B0 cap_cmim w=1.145u l=1.145u m=1} {XC1 T B1 cap_cmim w=1.145u l=1.145u m=2}}}

test cap-top-links {a common top links every unit, one channel link per row} -body {
    lassign [kohma::cap_top_links [kohma::cap_grid {1 2 4 8 16 31} 1]] row_links channel_links
    list [llength $row_links] [llength $channel_links]
} -result {55 6}

test cap-lines-groups {per group, top buses low, bottom buses high, shields between} -body {
    kohma::cap_shielded_lines {T0 T1 DUM B0 B1} [kohma::cap_line_order {16 16} {}]
} -result {T0 shield1 T1 DUM B0 shield2 B1}

test cap-lines-no-dummy {a channel without the DUM bus still separates the two sides} -body {
    kohma::cap_shielded_lines {T1 B0} [kohma::cap_line_order {2 2} {}]
} -result {T1 shield1 B0}

test cap-lines-top {a common top keeps the DUM bus lowest} -body {
    kohma::cap_shielded_lines {B2 DUM B0} [kohma::cap_line_order {1 2 4} top]
} -result {DUM B0 shield1 B2}

test cap-columns-groups {per group, a DUM column between every two plate columns} -body {
    kohma::cap_column_order {10 10} {}
} -result {T0 DUM B0 DUM T1 DUM B1 DUM}

set good {
    trim   {unit 1.145 groups {1 2 4 8 16} common bottom}
    three  {unit 4.03 groups {16 16 10}}
    bare   {unit 2.0 groups {2 2} dummies 0}
    shared {unit 1.145 groups {1 2 4 8 16 31} common top}
    wide   {unit 4.03 groups {16 16 10} common top}
}

foreach {name parameters} $good {
    set cell [test::fresh cap_$name]

    test cap-make-$name "cap_array $name draws a cell" -body {
        kohma::make $cell cap_array $parameters
        test::exists $cell
    } -result 1

    test cap-ports-$name "cap_array $name ports match its netlist" -body {
        expr {[test::port_names $cell] eq [test::subckt_ports [kohma::cap_array_netlist $cell $parameters]]}
    } -result 1

    test cap-drc-$name "cap_array $name is clean in Magic's rules" -body {
        test::drc_count $cell
    } -result 0

    test cap-units-$name "cap_array $name has one MIM for every slot" -setup {
        set directory [makeDirectory units_$cell]
    } -body {
        lassign [kohma::cap_core_size [dict get $parameters groups]] columns rows
        set ring [dict get [kohma::cap_array_check $parameters] dummies]
        kohma::save_cell $cell $directory
        expr {[test::mim_count [file join $directory $cell.mag]] \
            == ($columns + 2 * $ring) * ($rows + 2 * $ring)}
    } -cleanup {
        removeDirectory units_$cell
    } -result 1
}

# pins of a common top: the sheet on TopMetal1, no Metal3 column for it
test cap-top-pin {the common top port is on TopMetal1 only} -body {
    set cell [test::fresh cap_top]
    kohma::make $cell cap_array {unit 1.145 groups {1 2 4 8 16 31} common top}
    lmap pin [kohma::pins $cell] {lrange $pin 0 1}
} -result {{B0 Metal3} {B1 Metal3} {B2 Metal3} {B3 Metal3} {B4 Metal3} {B5 Metal3} {T TopMetal1} {DUM Metal3}}

test cap-group-pins {per group, the shield columns are not ports} -body {
    set cell [test::fresh cap_groups]
    kohma::make $cell cap_array {unit 4.03 groups {10 10}}
    lmap pin [kohma::pins $cell] {lindex $pin 0}
} -result {T0 B0 T1 B1 DUM}

tcltest::cleanupTests
