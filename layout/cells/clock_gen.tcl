# Two-phase non-overlapping clock generator with early phases and complements, on DVDD

source [file join layout stack.tcl]

foreach {name generator parameters} {
    clock_gen_n     mos_array {type nmos w 1.0 l 0.45 pattern AABBCCEEFFGGHHHHIIIIJJJJJJJJJJJJKKKKKKKKKKKKLLLLMMMM}
    clock_gen_p     mos_array {type pmos w 2.0 l 0.45 pattern AABBCCFFHHHHIIIIJJJJJJJJJJJJKKKKKKKKKKKKLLLLMMMM}
    clock_gen_s1    mos_array {type pmos w 2.0 l 0.45 pattern AA}
    clock_gen_s2    mos_array {type pmos w 2.0 l 0.45 pattern AA}
    clock_gen_xn    mos_array {type nmos w 0.5 l 6.0 pattern AB}
    clock_gen_xp    mos_array {type pmos w 1.0 l 6.0 pattern AB}
    clock_gen_yn    mos_array {type nmos w 1.0 l 1.0 pattern AB}
    clock_gen_yp    mos_array {type pmos w 2.0 l 1.0 pattern AB}
} {
    kohma::build $name $generator $parameters
}

set entries {
    {clock_gen_n {DA CLKB GA CLK DB CLKD GB CLKB DC N1 GC CLKD DE N1 GE P2 DF N2 GF CLKB DG N2 GG P1
        DH P1E GH X1 DI P2E GI X2 DJ P1 GJ Y1 DK P2 GK Y2 DL P1B GL P1 DM P2B GM P2 S VSS B VSS}}
    {clock_gen_xn {DA X1 GA N1 DB X2 GB N2 S VSS B VSS}}
    {clock_gen_yn {DA Y1 GA P1E DB Y2 GB P2E S VSS B VSS}}
    {clock_gen_yp {DA Y1 GA P1E DB Y2 GB P2E S DVDD B DVDD}}
    {clock_gen_xp {DA X1 GA N1 DB X2 GB N2 S DVDD B DVDD}}
    {clock_gen_s1 {DA N1 GA P2 S M1 B DVDD}}
    {clock_gen_s2 {DA N2 GA P1 S M2 B DVDD}}
    {clock_gen_p {DA CLKB GA CLK DB CLKD GB CLKB DC M1 GC CLKD DF M2 GF CLKB
        DH P1E GH X1 DI P2E GI X2 DJ P1 GJ Y1 DK P2 GK Y2 DL P1B GL P1 DM P2B GM P2 S DVDD B DVDD}}
}
set order {VSS CLK CLKB CLKD N1 N2 M1 M2 X1 X2 P1E P2E Y1 Y2 P1 P2 P1B P2B DVDD}
stack::build clock_gen $entries $order {CLK DVDD VSS P1 P1E P1B P2 P2E P2B}
