kohma::build prim_pair_p_4f diff_pair {type pmos w 2.0 l 1.0 fingers 4}
