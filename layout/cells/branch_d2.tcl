# Cd2, DAC into A2: top-plate switches only, the DAC cell drives the bottom plates

set units 3

kohma::sampling_branch branch_d2 $units {
    STSP nmos T0 SUMP PT  {}
    STSN nmos T1 SUMN PT  {}
    STVP nmos T0 VCM  PSE {}
    STVN nmos T1 VCM  PSE {}
} {BOTP B0 BOTN B1} {BOTP BOTN SUMP SUMN VCM VSS PSE PT}
