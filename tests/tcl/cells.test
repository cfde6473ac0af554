# Good parameters give a cell and a netlist that agree on their ports

package require tcltest 2.5
namespace import -force ::tcltest::*

set good {
    mos_array nmos-min   {type nmos w 0.15 l 0.45 pattern DABBAD}
    mos_array pmos-wide  {type pmos w 2.0 l 1.0 pattern DABBAABBAD}
    mos_array one-device {type nmos w 1.0 l 0.5 pattern DAAAAD}
    mos_array no-dummies {type pmos w 0.5 l 0.4 pattern ABBA}
    mos_array three      {type nmos w 0.6 l 0.45 pattern DDABBCCAD}
    diff_pair nmos-2     {type nmos w 0.15 l 0.45 fingers 2}
    diff_pair pmos-4     {type pmos w 2.0 l 1.0 fingers 4}
    diff_pair nmos-6     {type nmos w 1.0 l 0.5 fingers 6 dummies 2}
    mirror    nmos-1to1  {type nmos w 0.3 l 0.45 ratio 1}
    mirror    pmos-1to4  {type pmos w 2.0 l 1.0 ratio 4}
    mirror    nmos-gate  {type nmos w 1.0 l 0.5 ratio 3 diode 0 dummies 0}
}

foreach {generator name parameters} $good {
    set cell [test::fresh ${generator}_$name]

    test make-$generator-$name "$generator $name draws a cell" -body {
        kohma::make $cell $generator $parameters
        test::exists $cell
    } -result 1

    test ports-$generator-$name "$generator $name ports match its netlist" -body {
        expr {[test::port_names $cell] eq [test::subckt_ports [kohma::${generator}_netlist $cell $parameters]]}
    } -result 1

    test drc-$generator-$name "$generator $name is clean in Magic's rules" -body {
        test::drc_count $cell
    } -result 0

    test grid-$generator-$name "$generator $name box and buses lie on the pin grid" -body {
        set values [test::fixed_bbox $cell]
        foreach pin [kohma::pins $cell] {
            lassign $pin port layer x1 y1 x2 y2
            if {$layer eq "Metal3"} {
                lappend values [expr {($y1 + $y2) / 2}] $x1 $x2
            }
        }
        test::on_grid $values
    } -result 1
}

test drc-control {the rule count sees a planted Metal1 area error} -setup {
    set cell [test::fresh planted]
    cellname create $cell
    load $cell
    box values 0 0 20i 20i
    paint m1
} -body {
    expr {[test::drc_count $cell] > 0}
} -cleanup {
    kohma::discard $cell
} -result 1

test ring-make {a ptap ring around a box is a cell with one port} -body {
    set cell [test::fresh ring]
    kohma::make $cell guard_ring {box {0 0 6 4} kind ptap}
    list [test::port_names $cell] [test::drc_count $cell]
} -result {B 0}

test ring-ntap {an ntap ring draws its n-well and stays clean} -body {
    set cell [test::fresh ring]
    kohma::make $cell guard_ring {box {-1 -1 3 2} kind ntap width 0.5 net VDD}
    list [test::port_names $cell] [test::drc_count $cell]
} -result {VDD 0}

test ring-frame {the ring's diffusion and Metal1 each cover the whole frame} -body {
    set inner {0 0 1000 600}
    set width 72
    set shapes [kohma::ring_shapes $inner $width ptap]
    set frame [expr {(1000 + 2 * $width) * (600 + 2 * $width) - 1000 * 600}]
    set results {}
    foreach layer {hvpsd m1} {
        set area 0
        set inside 1
        foreach shape [lsearch -all -inline -index 0 $shapes $layer] {
            lassign $shape name x1 y1 x2 y2
            incr area [expr {($x2 - $x1) * ($y2 - $y1)}]
            set outside [expr {$x1 >= -$width && $y1 >= -$width && $x2 <= 1000 + $width && $y2 <= 600 + $width}]
            set clear [expr {$x2 <= 0 || $x1 >= 1000 || $y2 <= 0 || $y1 >= 600}]
            set inside [expr {$inside && $outside && $clear}]
        }
        lappend results [expr {$area == $frame}] $inside
    }
    set results
} -result {1 1 1 1}

test pair-symmetry {the pair's rows hold each device's fingers at equal centroids} -body {
    lassign [kohma::diff_pair_rows 6 1] upper lower
    set sums {A 0 B 0}
    foreach row [list $upper $lower] {
        foreach letter [split $row ""] index [kohma::range [string length $row]] {
            if {$letter ne "D"} {
                dict incr sums $letter $index
            }
        }
    }
    list $upper $lower $sums
} -result {DABBAABD DBAABBAD {A 21 B 21}}

test mirror-pattern {a 1:4 mirror puts the reference in the middle} -body {
    kohma::mirror_pattern 4 1
} -result DBBBBAABBBBD

test strip-nets {shared strips are the source between unlike devices} -body {
    list [kohma::strip_nets test DABBAD] [kohma::strip_nets test DBBAABBD] \
        [kohma::strip_nets test AAA]
} -result {{DA DA S DB S DA DA} {S S DB S DA S DB S S} {S DA S DA}}

test place-export {a placed cell's pins come out as ports of the parent} -setup {
    set child [test::fresh child]
    set parent [test::fresh parent]
    kohma::make $child mirror {type nmos w 0.5 l 0.45 ratio 2}
    lassign [kohma::cell_size $child] width height
    cellname create $parent
    load $parent
} -body {
    set placement [kohma::place $child 1.0 2.0]
    kohma::export_pins $placement 0 [expr {$width + 2.0}]
    list [test::port_names $parent] [test::drc_count $parent]
} -result {{DA DB S B} 0}

test build-files {kohma::build writes the cell and its netlist} -setup {
    set cell [test::fresh built]
    set directory [makeDirectory build_$cell]
} -body {
    kohma::build $cell diff_pair {type pmos w 0.5 l 0.5 fingers 2} $directory
    set text [viewFile [file join $directory spice $cell.spice]]
    list [file exists [file join $directory mag $cell.mag]] [test::subckt_ports $text] \
        [llength [test::devices $text]]
} -cleanup {
    removeDirectory build_$cell
} -result {1 {DA GA DB GB S B} 2}

test pins-from-disk {a saved cell keeps its pins and box for a parent script} -setup {
    set cell [test::fresh saved]
    set directory [makeDirectory saved_$cell]
    kohma::build $cell mirror {type pmos w 1.0 l 0.5 ratio 3} $directory
    set before [kohma::pins $cell]
    set size [kohma::cell_size $cell]
    kohma::discard $cell
} -body {
    set here [pwd]
    cd [file join $directory mag]
    load $cell
    cd $here
    list [expr {[kohma::pins $cell] eq $before}] [expr {[kohma::cell_size $cell] eq $size}]
} -cleanup {
    kohma::discard $cell
    removeDirectory saved_$cell
} -result {1 1}

tcltest::cleanupTests
