# Ca of resonator 1: 19 units and a 2.810 um square per side, with a trim array on each side

if {![file exists build/mag/trim_array.mag]} {
    error "build/mag/trim_array.mag is missing; make build/mag/trim_array.mag first"
}
addpath build/mag

set units 19
set unit 4.03
set square 2.810

kohma::sampling_branch branch_a1 $units {
    STSP nmos T0 SUMP PT  {}
    STSN nmos T1 SUMN PT  {}
    STVP nmos T0 VCM  PSE {}
    STVN nmos T1 VCM  PSE {}
    SBP  nmos B0 VCM  PT  {}
    SBN  nmos B1 VCM  PT  {}
    SIP  tgate B0 VINP PS PSB
    SIN  tgate B1 VINN PS PSB
} {} {VINP VINN SUMP SUMN VCM VSS AVDD PS PSE PT PSB CODE0 CODE1 CODE2 CODE3 CODE4 CODEB0 CODEB1 CODEB2 CODEB3 CODEB4} \
    [list kohma::trim_branch_extra branch_a1 $square] $unit
