# The rule table and its conversion to internal units

package require tcltest 2.5
namespace import -force ::tcltest::*

test rules-mim-minimum {the smallest MIM unit meets MIM.a and MIM.f on the grid} -body {
    list [kohma::rule_um mim_min] [kohma::rule mim_min]
} -result {1.145 229}

test rules-internal {kit rules convert to 5 nm units} -body {
    lmap name {Cnt.a Cnt.c Cnt.f Gat.c M1.c1 pSD.i1 NW.e1 MIM.c TM1.a TV1.d} {kohma::rule $name}
} -result {32 14 22 36 10 80 124 120 328 84}

test rules-built {dimensions built from the kit's rules} -body {
    list [kohma::rule_um contact_height] [kohma::rule_um dogbone_gate_to_contact] \
        [kohma::rule_um via5] [kohma::rule_um ring_min_width]
} -result {0.30 0.14 0.62 0.30}

test rules-unknown {a rule the table lacks is an error} -body {
    kohma::rule M9.z
} -returnCodes error -result {kohma: no rule M9.z}

tcltest::cleanupTests
