# Clocked comparator: StrongARM latch on AVDD, output inverters and NOR latch on DVDD

source [file join layout stack.tcl]

foreach {name generator parameters} {
    comparator_n    mos_array {type nmos w 1.0 l 0.45 pattern TTTTIIJJKKLLMMNN}
    comparator_pair diff_pair {type nmos w 2.0 l 0.45 fingers 4}
    comparator_xp   mos_array {type nmos w 1.0 l 0.45 pattern AA}
    comparator_xn   mos_array {type nmos w 1.0 l 0.45 pattern AA}
    comparator_pa   mos_array {type pmos w 1.0 l 0.45 pattern AABBCCEEFFGG}
    comparator_pd   mos_array {type pmos w 1.0 l 0.45 pattern IIJJKKMM}
    comparator_sa   mos_array {type pmos w 1.0 l 0.45 pattern AA}
    comparator_sb   mos_array {type pmos w 1.0 l 0.45 pattern AA}
} {
    kohma::build $name $generator $parameters
}

set entries {
    {comparator_n {DT TAIL GT CLK DI SN GI OUTN DJ SR GJ OUTP DK Q GK SR DL Q GL QB
        DM QB GM SN DN QB GN Q S VSS B VSS}}
    {comparator_pair {DA XP GA INP DB XN GB INN S TAIL B VSS}}
    {comparator_xp {DA OUTN GA OUTP S XP B VSS}}
    {comparator_xn {DA OUTP GA OUTN S XN B VSS}}
    {comparator_pa {DA OUTN GA OUTP DB OUTP GB OUTN DC OUTN GC CLK DE OUTP GE CLK
        DF XP GF CLK DG XN GG CLK S AVDD B AVDD}}
    {comparator_pd {DI SN GI OUTN DJ SR GJ OUTP DK MA GK SR DM MB GM SN S DVDD B DVDD}}
    {comparator_sa {DA Q GA QB S MA B DVDD}}
    {comparator_sb {DA QB GA Q S MB B DVDD}}
}
set order {VSS TAIL INP INN XP XN OUTP OUTN CLK AVDD SN SR Q QB MA MB DVDD}
stack::build comparator $entries $order {AVDD DVDD VSS INP INN CLK Q QB}
