kohma::build prim_array_p_min mos_array {type pmos w 0.15 l 0.40 pattern DABBAD}
