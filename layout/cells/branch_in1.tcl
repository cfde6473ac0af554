# Cin1, input and DAC into A1: 3 units and a 3.915 um square per side, bottom plates driven by the DAC on PT

set units 3
set square 3.915

kohma::sampling_branch branch_in1 $units {
    STSP nmos T0 SUMP PT  {}
    STSN nmos T1 SUMN PT  {}
    STVP nmos T0 VCM  PSE {}
    STVN nmos T1 VCM  PSE {}
    SIP  tgate B0 VINP PS PSB
    SIN  tgate B1 VINN PS PSB
} {BOTP B0 BOTN B1} {VINP VINN BOTP BOTN SUMP SUMN VCM VSS AVDD PS PSE PT PSB} \
    [list kohma::square_branch_extra branch_in1 $square]
