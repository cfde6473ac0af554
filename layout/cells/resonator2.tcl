# Resonator 2: A and B integrators, their branches and the trimmed Ca

addpath build/mag
foreach part {integrator_a integrator_b branch_b branch_a2 branch_in1 branch_c2 branch_d2} {
    if {![file exists build/mag/$part.mag]} {
        error "build/mag/$part.mag is missing; make build/mag/$part.mag first"
    }
}
kohma::resonator resonator2 2
