kohma::build prim_mirror_p_1to4 mirror {type pmos w 2.0 l 1.0 ratio 4}
