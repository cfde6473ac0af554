kohma::build prim_switch_n switch {type nmos w 1.0 l 0.45 fingers 2}
