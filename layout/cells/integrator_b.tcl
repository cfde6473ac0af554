# Integrator of resonator 1's B stage: the OTA and its two 10-unit feedback capacitors
kohma::integrator_cell integrator_b {10 10}
