kohma::build prim_mirror_n_1to4 mirror {type nmos w 2.0 l 1.0 ratio 4 diode 0}
