kohma::build prim_array_n_4f mos_array {type nmos w 2.0 l 1.0 pattern DABBAABBAD}
