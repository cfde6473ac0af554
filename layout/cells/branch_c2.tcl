# Cc2, B1 into A2: 3 units and a 3.605 um square per side, with the input gates

set units 3
set square 3.605

kohma::sampling_branch branch_c2 $units {
    STSP nmos T0 SUMP PT  {}
    STSN nmos T1 SUMN PT  {}
    STVP nmos T0 VCM  PSE {}
    STVN nmos T1 VCM  PSE {}
    SBP  nmos B0 VCM  PT  {}
    SBN  nmos B1 VCM  PT  {}
    SIP  tgate B0 VINP PS PSB
    SIN  tgate B1 VINN PS PSB
} {} {VINP VINN SUMP SUMN VCM VSS AVDD PS PSE PT PSB} \
    [list kohma::square_branch_extra branch_c2 $square]
