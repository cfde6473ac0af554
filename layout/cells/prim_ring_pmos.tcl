# pmos array in its own n-well and ntap ring, ringed by a ptap guard ring
set core prim_ring_pmos_core
set parameters {type pmos w 1.0 l 0.5 pattern DABBAD}
kohma::make $core mos_array $parameters
kohma::save_cell $core build/mag

cellname create prim_ring_pmos
load prim_ring_pmos
set placement [kohma::place $core 0 0]
lassign [kohma::cell_size $core] width height

# 1 um from the core's box clears the n-well by more than NW.f1
set gap 1.0
set ring 0.36
set edge [expr {$gap + $ring}]
kohma::export_pins $placement -$edge [expr {$width + $edge}]
kohma::guard_ring_draw [list kind ptap width $ring net SUB \
    box [list -$gap -$gap [expr {$width + $gap}] [expr {$height + $gap}]]]
kohma::save_cell prim_ring_pmos build/mag

set channel [open build/spice/prim_ring_pmos.spice w]
puts -nonewline $channel [kohma::mos_array_netlist $core $parameters]
puts $channel "* $core inside a ptap guard ring"
puts $channel ".subckt prim_ring_pmos DA GA DB GB S B SUB"
puts $channel "Xcore DA GA DB GB S B $core"
puts $channel ".ends"
close $channel
