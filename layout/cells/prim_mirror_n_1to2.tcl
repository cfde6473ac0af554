kohma::build prim_mirror_n_1to2 mirror {type nmos w 0.15 l 0.45 ratio 2}
