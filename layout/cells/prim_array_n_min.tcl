kohma::build prim_array_n_min mos_array {type nmos w 0.15 l 0.45 pattern DABBAD}
