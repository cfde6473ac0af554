# Clocked comparator: StrongARM latch on AVDD, output inverters and NOR latch on DVDD

source [file join layout stack.tcl]

# The two halves of the latch must see the same wiring, so each half has cells
# of its own (a cell's first drain bus runs beside its source bus), the clock's
# cells hold no output bus next to a clock bus, and the trunks mirror about
# TAIL.  Each X
# node runs beside the output it pulls down, never beside the other one.
# The input devices have a cell each: the pair generator puts its source
# bus beside DA only, which loaded XP with 6 fF more than XN.
foreach {name generator parameters} {
    comparator_tail  mos_array {type nmos w 1.0 l 0.45 pattern AAAA}
    comparator_inp   mos_array {type nmos w 2.0 l 0.45 pattern AAAA}
    comparator_inn   mos_array {type nmos w 2.0 l 0.45 pattern AAAA}
    comparator_xp    mos_array {type nmos w 1.0 l 0.45 pattern AA}
    comparator_xn    mos_array {type nmos w 1.0 l 0.45 pattern AA}
    comparator_lp    mos_array {type pmos w 1.0 l 0.45 pattern AA}
    comparator_ln    mos_array {type pmos w 1.0 l 0.45 pattern AA}
    comparator_rp    mos_array {type pmos w 1.0 l 0.45 pattern AABB}
    comparator_rn    mos_array {type pmos w 1.0 l 0.45 pattern AABB}
    comparator_inv_np mos_array {type nmos w 1.0 l 0.45 pattern AA}
    comparator_inv_nn mos_array {type nmos w 1.0 l 0.45 pattern AA}
    comparator_inv_pp mos_array {type pmos w 1.0 l 0.45 pattern AA}
    comparator_inv_pn mos_array {type pmos w 1.0 l 0.45 pattern AA}
    comparator_logn  mos_array {type nmos w 1.0 l 0.45 pattern AABBCCEE}
    comparator_logp  mos_array {type pmos w 1.0 l 0.45 pattern AABB}
    comparator_sa    mos_array {type pmos w 1.0 l 0.45 pattern AA}
    comparator_sb    mos_array {type pmos w 1.0 l 0.45 pattern AA}
} {
    kohma::build $name $generator $parameters
}

set entries {
    {comparator_tail {DA TAIL GA CLK S VSS B VSS}}
    {comparator_inp {DA XP GA INP S TAIL B VSS}}
    {comparator_inn {DA XN GA INN S TAIL B VSS}}
    {comparator_xp {DA OUTN GA OUTP S XP B VSS}}
    {comparator_xn {DA OUTP GA OUTN S XN B VSS}}
    {comparator_lp {DA OUTN GA OUTP S AVDD B AVDD}}
    {comparator_ln {DA OUTP GA OUTN S AVDD B AVDD}}
    {comparator_rp {DA XP GA CLK DB OUTN GB CLK S AVDD B AVDD}}
    {comparator_rn {DA XN GA CLK DB OUTP GB CLK S AVDD B AVDD}}
    {comparator_inv_np {DA SR GA OUTP S VSS B VSS}}
    {comparator_inv_nn {DA SN GA OUTN S VSS B VSS}}
    {comparator_inv_pp {DA SR GA OUTP S DVDD B DVDD}}
    {comparator_inv_pn {DA SN GA OUTN S DVDD B DVDD}}
    {comparator_logn {DA Q GA SR DB Q GB QB DC QB GC SN DE QB GE Q S VSS B VSS}}
    {comparator_logp {DA MA GA SR DB MB GB SN S DVDD B DVDD}}
    {comparator_sa {DA Q GA QB S MA B DVDD}}
    {comparator_sb {DA QB GA Q S MB B DVDD}}
}
set order {CLK VSS INP OUTN XP TAIL XN OUTP INN AVDD SR SN Q QB MA MB DVDD}
stack::build comparator $entries $order {AVDD DVDD VSS INP INN CLK Q QB} {{INP INN} {XP XN} {OUTP OUTN}}
