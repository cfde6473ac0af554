kohma::build prim_array_p_4f mos_array {type pmos w 2.0 l 1.0 pattern DABBAABBAD}
