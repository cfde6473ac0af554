kohma::build prim_switch_tgate switch {type tgate w 2.0 l 0.45 fingers 4}
