# Generators placed, changed and refused through Magic's own magic::gencell

package require tcltest 2.5
namespace import -force ::tcltest::*

# an empty parent cell in the window, with the box at its origin
proc test::parent {} {
    set parent [test::fresh parent]
    cellname create $parent
    load $parent
    box values 0 0 0 0
    return $parent
}

proc test::instances {parent} {
    return [lsort [cellname list childinst $parent]]
}

# Runs script in the caller and returns what it wrote to stderr, one entry
# a line, so a test can count the reports.
proc test::stderr_of {script} {
    variable stderr_lines {}
    rename ::puts ::test::puts_saved
    proc ::puts {args} {
        if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr"} {
            lappend ::test::stderr_lines [lindex $args end]
            return
        }
        ::test::puts_saved {*}$args
    }
    set failed [catch {uplevel 1 $script} message options]
    rename ::puts {}
    rename ::test::puts_saved ::puts
    if {$failed} {
        lappend stderr_lines "error: $message"
    }
    return $stderr_lines
}

set placed {
    mos_array  {type nmos w 0.5 l 0.45 pattern DABBAD}
    diff_pair  {type nmos w 2.0 l 0.5 fingers 4}
    mirror     {type pmos w 1.0 l 1.0 ratio 2}
    cap_array  {unit 2.0 groups {1 2}}
    guard_ring {box {0 0 4 3} kind ntap}
    switch     {type tgate w 1.0 l 0.45 fingers 2}
}

foreach {generator parameters} $placed {
    test gencell-place-$generator "magic::gencell places $generator with Magic's properties" -setup {
        set parent [test::parent]
    } -body {
        magic::gencell kohma::$generator inst {*}$parameters
        set cell [instance list celldef inst]
        set expected [kohma::${generator}_check $parameters]
        list [test::instances $parent] [string match ${generator}_* $cell] \
            [cellname list property $cell library] [cellname list property $cell gencell] \
            [expr {[cellname list property $cell parameters] eq $expected}]
    } -result [list inst 1 kohma $generator 1]

    test gencell-ports-$generator "a placed $generator has the ports of its netlist" -setup {
        set parent [test::parent]
        magic::gencell kohma::$generator inst {*}$parameters
        set cell [instance list celldef inst]
    } -body {
        expr {[test::port_names $cell] eq \
            [test::subckt_ports [kohma::${generator}_netlist $cell $parameters]]}
    } -result 1

    test gencell-dialog-$generator "the $generator dialog has a field for every parameter" -setup {
        set fields {}
        foreach widget {add_entry add_selectlist add_checkbox} {
            rename ::magic::$widget ::test::${widget}_saved
            proc ::magic::$widget {name args} {
                lappend ::fields $name
            }
        }
    } -body {
        kohma::${generator}_dialog [kohma::${generator}_defaults]
        expr {[lsort $fields] eq [lsort [dict keys [kohma::${generator}_defaults]]]}
    } -cleanup {
        foreach widget {add_entry add_selectlist add_checkbox} {
            rename ::magic::$widget {}
            rename ::test::${widget}_saved ::magic::$widget
        }
    } -result 1
}

test gencell-change {a changed parameter regenerates the placed cell} -setup {
    set parent [test::parent]
    magic::gencell kohma::mirror out type nmos w 1.0 l 0.45 ratio 2
    set before [instance list celldef out]
    set size_before [test::fixed_bbox $before]
    load $parent
} -body {
    magic::gencell kohma::mirror out ratio 3
    set after [instance list celldef out]
    set width_before [lindex $size_before 2]
    set width_after [lindex [test::fixed_bbox $after] 2]
    list [test::instances $parent] [expr {$after ne $before}] \
        [dict get [cellname list property $after parameters] ratio] \
        [expr {$width_after > $width_before}]
} -result {out 1 3 1}

test gencell-bad-new {a bad parameter places nothing and is reported once} -setup {
    set parent [test::parent]
    set cells [llength [cellname list allcells]]
} -body {
    set reports [test::stderr_of {
        magic::gencell kohma::diff_pair bad type nmos w 2.0 l 0.5 fingers 3
    }]
    list $reports [test::instances $parent] [expr {[llength [cellname list allcells]] - $cells}]
} -result {{{error: diff_pair: fingers must be even for the two-row common centroid, got 3}} {} 0}

test gencell-bad-create {gencell_create refuses a bad parameter before drawing} -setup {
    set parent [test::parent]
    set cells [llength [cellname list allcells]]
} -body {
    set reports [test::stderr_of {
        magic::gencell_create switch kohma {type nmos w 0.1 l 0.45}
    }]
    list $reports [test::instances $parent] [expr {[llength [cellname list allcells]] - $cells}]
} -result {{{error: switch: w 0.1 um is below the minimum of 0.15 um for sg13_hv_nmos}} {} 0}

test gencell-bad-change {a bad change keeps the placed cell as it was} -setup {
    set parent [test::parent]
    magic::gencell kohma::mirror out type nmos w 1.0 l 0.45 ratio 2
    set before [instance list celldef out]
    load $parent
} -body {
    set reports [test::stderr_of {
        magic::gencell kohma::mirror out ratio 0
    }]
    list $reports [test::instances $parent] [expr {[instance list celldef out] eq $before}]
} -result {{{error: mirror: ratio must be at least 1, got 0}} out 1}

test gencell-bad-makecell {gencell_makecell refuses a bad parameter} -setup {
    set cells [llength [cellname list allcells]]
} -body {
    set reports [test::stderr_of {
        magic::gencell_makecell kohma::cap_array unit 1.0 groups {1 2}
    }]
    list [llength $reports] [string match "error: cap_array: unit 1.0 um is below*" [lindex $reports 0]] \
        [expr {[llength [cellname list allcells]] - $cells}]
} -result {1 1 0}

test gencell-other-library {the guard leaves other libraries to the toolkit} -body {
    kohma::gencell_guard {magic::gencell_create sg13_hv_nmos sg13g2 {w 0.01}} enter
} -result {}

test gencell-unknown {a generator that kohma lacks has no import routine} -body {
    magic::gencell kohma::bandgap inst
} -returnCodes error -result {No import routine for kohma library cell bandgap!}

test gencell-spice {SPICE parameters are converted: total width, ng fingers} -setup {
    set parent [test::parent]
} -body {
    magic::gencell kohma::diff_pair sp -spice type nmos W 8u L 500n ng 4
    set parameters [cellname list property [instance list celldef sp] parameters]
    list [dict get $parameters w] [dict get $parameters l] [dict get $parameters fingers]
} -result {2.0 0.5 4}

test convert-values {lengths in SPICE notation or um, m 1 dropped} -body {
    list [kohma::switch_convert {w 2e-6 l 0.45 nf 2 m 1}] \
        [kohma::cap_array_convert {unit 4.03u groups {1 2}}] \
        [kohma::mirror_convert {w 2u l 1u ng 2}] \
        [kohma::mos_array_convert {w wide m 2}]
} -result {{w 1.0 l 0.45 fingers 2} {unit 4.03 groups {1 2}} {w 1.0 l 1.0} {w wide m 2}}

test convert-refused {a converted parameter the generator lacks is refused by its check} -body {
    kohma::mos_array_check [kohma::mos_array_convert {type nmos w 1u l 0.45u pattern DABBAD m 2}]
} -returnCodes error -result {mos_array: unknown parameter "m" (known: l pattern type w)}

test make-properties {kohma::make gives a cell Magic's gencell properties} -setup {
    set cell [test::fresh made]
} -body {
    kohma::make $cell switch {type nmos w 1.0 l 0.45}
    list [cellname list property $cell library] [cellname list property $cell gencell] \
        [cellname list property $cell parameters]
} -result {kohma switch {type nmos w 1.0 l 0.45 fingers 2}}

test make-regenerate {a cell made by kohma::make is changed through magic::gencell} -setup {
    set cell [test::fresh made]
    kohma::make $cell mirror {type nmos w 1.0 l 0.45 ratio 1}
    set parent [test::parent]
    getcell $cell
    identify held
} -body {
    magic::gencell kohma::mirror held ratio 5
    set after [instance list celldef held]
    list [expr {$after ne $cell}] [dict get [cellname list property $after parameters] ratio]
} -result {1 5}

test pins-kit-layers {kohma::pins names the kit's layers} -setup {
    set cell [test::fresh made]
    kohma::make $cell mirror {type nmos w 1.0 l 0.45 ratio 1}
} -body {
    lsort -unique [lmap pin [kohma::pins $cell] {lindex $pin 1}]
} -result {Metal1 Metal3}

test layer-names {Magic's layer names and the kit's map both ways} -body {
    list [lmap layer {m1 m2 m3 m4 m5 m6 m7} {kohma::kit_layer $layer}] \
        [lmap name {Metal1 TopMetal1 TopMetal2} {kohma::magic_layer $name}]
} -result {{Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2} {m1 m6 m7}}

tcltest::cleanupTests
