kohma::build prim_cap_three cap_array {unit 4.03 groups {16 16 10}}
