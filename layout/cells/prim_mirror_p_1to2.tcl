kohma::build prim_mirror_p_1to2 mirror {type pmos w 0.15 l 0.40 ratio 2}
