# Two-phase non-overlapping clock generator with early phases and complements, on DVDD

source [file join layout stack.tcl]

# Each phase has its own pair of rows, with the clock inverters below phase 1
# and above phase 2, so the two phases' buses never run side by side.
foreach {name generator parameters} {
    clock_gen_cn mos_array {type nmos w 1.0 l 0.45 pattern AAAAAAAABBBBBBBB}
    clock_gen_n1 mos_array {type nmos w 1.0 l 0.45 pattern AABBEEEEFFFFJJJJJJJJJJJJJJJJLLLLLLLL}
    clock_gen_p1 mos_array {type pmos w 2.0 l 0.45 pattern AAEEEEJJJJJJJJJJJJJJJJKKKKKKKKKKKKKKKKLLLLLLLL}
    clock_gen_s1 mos_array {type pmos w 2.0 l 0.45 pattern AA}
    clock_gen_m1 mos_array {type nmos w 1.0 l 0.45 pattern AAAAAAAAAAAAAAAA}
    clock_gen_m2 mos_array {type nmos w 1.0 l 0.45 pattern AAAAAAAAAAAAAAAA}
    clock_gen_xn mos_array {type nmos w 1.0 l 2.4 pattern AB}
    clock_gen_xp mos_array {type pmos w 2.0 l 2.4 pattern AB}
    clock_gen_yp mos_array {type pmos w 2.0 l 0.45 pattern AB}
    clock_gen_s2 mos_array {type pmos w 2.0 l 0.45 pattern AA}
    clock_gen_p2 mos_array {type pmos w 2.0 l 0.45 pattern AAEEEEJJJJJJJJJJJJJJJJKKKKKKKKKKKKKKKKLLLLLLLL}
    clock_gen_n2 mos_array {type nmos w 1.0 l 0.45 pattern AABBEEEEFFFFJJJJJJJJJJJJJJJJLLLLLLLL}
    clock_gen_cp mos_array {type pmos w 2.0 l 0.45 pattern AAAAAAAABBBBBBBB}
} {
    kohma::build $name $generator $parameters
}

set entries {
    {clock_gen_cn {DA CLKB GA CLK DB CLKD GB CLKB S VSS B VSS}}
    {clock_gen_n1 {DA N1 GA CLKD DB N1 GB P2 DE P1E GE X1 DF Y1 GF P1E DJ L1 GJ X1 DL P1B GL P1 S VSS B VSS}}
    {clock_gen_m1 {DA P1 GA Y1 S L1 B VSS}}
    {clock_gen_p1 {DA M1 GA CLKD DE P1E GE X1 DJ P1 GJ Y1 DK P1 GK X1 DL P1B GL P1 S DVDD B DVDD}}
    {clock_gen_s1 {DA N1 GA P2 S M1 B DVDD}}
    {clock_gen_xn {DA X1 GA N1 DB X2 GB N2 S VSS B VSS}}
    {clock_gen_xp {DA X1 GA N1 DB X2 GB N2 S DVDD B DVDD}}
    {clock_gen_yp {DA Y1 GA P1E DB Y2 GB P2E S DVDD B DVDD}}
    {clock_gen_s2 {DA N2 GA P1 S M2 B DVDD}}
    {clock_gen_p2 {DA M2 GA CLKB DE P2E GE X2 DJ P2 GJ Y2 DK P2 GK X2 DL P2B GL P2 S DVDD B DVDD}}
    {clock_gen_m2 {DA P2 GA Y2 S L2 B VSS}}
    {clock_gen_n2 {DA N2 GA CLKB DB N2 GB P1 DE P2E GE X2 DF Y2 GF P2E DJ L2 GJ X2 DL P2B GL P2 S VSS B VSS}}
    {clock_gen_cp {DA CLKB GA CLK DB CLKD GB CLKB S DVDD B DVDD}}
}
set order {VSS CLK CLKB CLKD N1 M1 X1 P1E Y1 L1 P1 P1B DVDD N2 M2 X2 P2E Y2 L2 P2 P2B}
stack::build clock_gen $entries $order {CLK DVDD VSS P1 P1E P1B P2 P2E P2B}
