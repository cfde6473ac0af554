# switch: refused parameters, netlist and cells

package require tcltest 2.5
namespace import -force ::tcltest::*

set cases {
    unknown-type
        {type pmos w 1 l 0.45}
        {switch: unknown switch type "pmos" (nmos or tgate)}
    w-below-minimum
        {type nmos w 0.14 l 0.45}
        {switch: w 0.14 um is below the minimum of 0.15 um for sg13_hv_nmos}
    l-below-minimum
        {type tgate w 1 l 0.40}
        {switch: l 0.40 um is below the minimum of 0.45 um for sg13_hv_nmos}
    fingers-zero
        {type nmos w 1 l 0.45 fingers 0}
        {switch: fingers must be at least 1, got 0}
    fingers-fraction
        {type nmos w 1 l 0.45 fingers 1.5}
        {switch: fingers must be an integer, got "1.5"}
    missing-w
        {type tgate l 0.45}
        {switch: parameter w is missing}
    missing-type
        {w 1 l 0.45}
        {switch: parameter type is missing}
    unknown-key
        {type nmos w 1 l 0.45 ratio 2}
        {switch: unknown parameter "ratio"*}
}

foreach {name parameters message} $cases {
    test switch-check-$name "switch check refuses $name" -body {
        kohma::switch_check $parameters
    } -returnCodes error -match glob -result $message

    test switch-make-$name "switch with $name leaves no cell" -body {
        set cell [test::fresh bad_switch]
        list [catch {kohma::make $cell switch $parameters}] [test::exists $cell]
    } -result {1 0}
}

test switch-netlist-nmos {an nmos switch is one device from A to B} -body {
    kohma::switch_netlist sw_a {type nmos w 1 l 0.45 fingers 2}
} -result {* switch type nmos w 1 l 0.45 fingers 2
.subckt sw_a A B G BN
XMN A G B BN sg13_hv_nmos w=2u l=0.45u ng=2 m=1
.ends
}

test switch-netlist-tgate {a transmission gate adds the pmos on GB and BP} -body {
    test::devices [kohma::switch_netlist sw_b {type tgate w 2 l 0.5 fingers 4}]
} -result {{XMN A G B BN sg13_hv_nmos w=8u l=0.5u ng=4 m=1} {XMP A GB B BP sg13_hv_pmos w=8u l=0.5u ng=4 m=1}}

set good {
    nmos      {type nmos w 1.0 l 0.45 fingers 2}
    nmos-one  {type nmos w 0.15 l 0.45 fingers 1}
    tgate     {type tgate w 2.0 l 0.45 fingers 4}
    tgate-odd {type tgate w 0.5 l 1.0 fingers 3}
}

foreach {name parameters} $good {
    set cell [test::fresh switch_$name]

    test switch-make-$name "switch $name draws a cell" -body {
        kohma::make $cell switch $parameters
        test::exists $cell
    } -result 1

    test switch-ports-$name "switch $name ports match its netlist" -body {
        expr {[test::port_names $cell] eq [test::subckt_ports [kohma::switch_netlist $cell $parameters]]}
    } -result 1

    test switch-drc-$name "switch $name is clean in Magic's rules" -body {
        test::drc_count $cell
    } -result 0

    test switch-grid-$name "switch $name box and buses lie on the pin grid" -body {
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

tcltest::cleanupTests
