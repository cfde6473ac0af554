kohma::build diff_pair_ref diff_pair {type nmos w 2.0 l 0.5 fingers 4}
