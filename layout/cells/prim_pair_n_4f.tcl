kohma::build prim_pair_n_4f diff_pair {type nmos w 2.0 l 1.0 fingers 4}
