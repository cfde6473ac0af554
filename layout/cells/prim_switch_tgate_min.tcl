kohma::build prim_switch_tgate_min switch {type tgate w 0.15 l 0.45 fingers 1}
