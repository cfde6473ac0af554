# A integrator of either resonator: the OTA and its two 16-unit feedback capacitors
kohma::integrator_cell integrator_a {16 16}
