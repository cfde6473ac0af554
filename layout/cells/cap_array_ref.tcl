kohma::build cap_array_ref cap_array {unit 4.03 groups {1 2 4 8} dummies 1}
