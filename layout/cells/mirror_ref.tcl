kohma::build mirror_ref mirror {type nmos w 1.0 l 1.0 ratio 4}
