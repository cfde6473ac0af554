# Places every generator through magic::gencell, as typed at Magic's console.
# From the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/examples/gencell_demo.tcl

lappend auto_path [file normalize layout/lib]
package require kohma
random seed 1
drc off

cellname create gencell_demo
load gencell_demo

proc show {instance} {
    set cell [instance list celldef $instance]
    puts "$instance: $cell [cellname list property $cell library]::[cellname list property $cell gencell]\
        [cellname list property $cell parameters]"
}

set places {
    pair   0  diff_pair  {type nmos w 2.0 l 0.5 fingers 4}
    mirror 20 mirror     {type pmos w 1.0 l 1.0 ratio 2}
    array  40 mos_array  {type nmos w 0.5 l 0.45 pattern DABBAD}
    switch 60 switch     {type tgate w 1.0 l 0.45 fingers 2}
    ring   80 guard_ring {box {0 0 4 3} kind ptap}
    caps   100 cap_array {unit 2.0 groups {1 2}}
}
foreach {instance x generator parameters} $places {
    box values ${x}um 0 ${x}um 0
    magic::gencell kohma::$generator $instance {*}$parameters
    show $instance
}

# change a parameter: the instance is redrawn as a new cell
magic::gencell kohma::mirror mirror ratio 3
show mirror

# a bad parameter places nothing and reports once
if {[catch {magic::gencell kohma::diff_pair bad {*}{type nmos w 2.0 l 0.5 fingers 3}} message]} {
    puts "refused: $message"
}
puts "instance bad: [expr {[instance list exists bad] eq "" ? "none" : "placed"}]"
exit 0
