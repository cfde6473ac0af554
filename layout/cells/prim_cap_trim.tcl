kohma::build prim_cap_trim cap_array {unit 1.145 groups {1 2 4 8 16} common bottom}
