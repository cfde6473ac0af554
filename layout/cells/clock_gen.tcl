# Two-phase non-overlapping clock generator with early phases and complements, on DVDD

source [file join layout stack.tcl]

# Each phase has its own rows, with the clock inverters below phase 1
# and above phase 2, so the two phases' buses never run side by side.
# The NOR's series pmos (l 2.4) set the non-overlap.
foreach {name generator parameters} {
    clock_gen_cn mos_array {type nmos w 1.0 l 0.45 pattern AAAAAAAABBBBBBBB}
    clock_gen_n1 mos_array {type nmos w 1.0 l 0.45 pattern AABBXXXXXXXXEEEEEEEEEEEEEEEEFFFFJJJJJJJJJJJJLLLLLLLLLLLL}
    clock_gen_m1 mos_array {type nmos w 1.0 l 0.45 pattern AAAAAAAAAAAA}
    clock_gen_p1 mos_array {type pmos w 2.0 l 0.45 pattern XXXXXXXXEEEEEEEEEEEEEEEEJJJJJJJJJJJJKKKKKKKKKKKKLLLLLLLLLLLL}
    clock_gen_s1 mos_array {type pmos w 2.0 l 2.4 pattern AABB}
    clock_gen_yp mos_array {type pmos w 2.0 l 0.45 pattern AB}
    clock_gen_s2 mos_array {type pmos w 2.0 l 2.4 pattern AABB}
    clock_gen_p2 mos_array {type pmos w 2.0 l 0.45 pattern XXXXXXXXEEEEEEEEEEEEEEEEJJJJJJJJJJJJKKKKKKKKKKKKLLLLLLLLLLLL}
    clock_gen_m2 mos_array {type nmos w 1.0 l 0.45 pattern AAAAAAAAAAAA}
    clock_gen_n2 mos_array {type nmos w 1.0 l 0.45 pattern AABBXXXXXXXXEEEEEEEEEEEEEEEEFFFFJJJJJJJJJJJJLLLLLLLLLLLL}
    clock_gen_cp mos_array {type pmos w 2.0 l 0.45 pattern AAAAAAAABBBBBBBB}
} {
    kohma::build $name $generator $parameters
}

set entries {
    {clock_gen_cn {DA CLKB GA CLK DB CLKD GB CLKB S VSS B VSS}}
    {clock_gen_n1 {DA N1 GA CLKD DB N1 GB P2 DX X1 GX N1 DE P1E GE X1 DF Y1 GF P1E DJ L1 GJ X1 DL P1B GL P1 S VSS B VSS}}
    {clock_gen_m1 {DA P1 GA Y1 S L1 B VSS}}
    {clock_gen_p1 {DX X1 GX N1 DE P1E GE X1 DJ P1 GJ Y1 DK P1 GK X1 DL P1B GL P1 S DVDD B DVDD}}
    {clock_gen_s1 {DA DVDD GA CLKD DB N1 GB P2 B DVDD}}
    {clock_gen_yp {DA Y1 GA P1E DB Y2 GB P2E S DVDD B DVDD}}
    {clock_gen_s2 {DA DVDD GA CLKB DB N2 GB P1 B DVDD}}
    {clock_gen_p2 {DX X2 GX N2 DE P2E GE X2 DJ P2 GJ Y2 DK P2 GK X2 DL P2B GL P2 S DVDD B DVDD}}
    {clock_gen_m2 {DA P2 GA Y2 S L2 B VSS}}
    {clock_gen_n2 {DA N2 GA CLKB DB N2 GB P1 DX X2 GX N2 DE P2E GE X2 DF Y2 GF P2E DJ L2 GJ X2 DL P2B GL P2 S VSS B VSS}}
    {clock_gen_cp {DA CLKB GA CLK DB CLKD GB CLKB S DVDD B DVDD}}
}
# Each inner net's trunk sits beside its twin of the other phase, so the
# buses of both phases are drawn to the same length.  With the trunks of
# phase 1 all to the left, N1's longer buses made the gap before phase 1
# 0.37 ns longer than the one before phase 2 at ss_hot.  The outputs stay
# apart, because the trunks of phase 1 run past the phase 2 rows to the
# top edge.  The source bus of each s row is the NOR's middle node and
# needs no trunk.
set order {VSS CLK CLKB CLKD N1 N2 X1 X2 Y1 Y2 L1 L2 P1E P1 P1B DVDD P2E P2 P2B}
stack::build clock_gen $entries $order {CLK DVDD VSS P1 P1E P1B P2 P2E P2B}
