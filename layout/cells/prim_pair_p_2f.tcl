kohma::build prim_pair_p_2f diff_pair {type pmos w 0.15 l 0.40 fingers 2}
