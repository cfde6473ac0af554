kohma::build prim_pair_n_2f diff_pair {type nmos w 0.15 l 0.45 fingers 2}
