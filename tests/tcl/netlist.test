# The netlister's text, checked against hand-written netlists

package require tcltest 2.5
namespace import -force ::tcltest::*

test netlist-array {two devices with two fingers each} -body {
    kohma::mos_array_netlist cell_a {type nmos w 0.15 l 0.45 pattern DABBAD}
} -result {* mos_array type nmos w 0.15 l 0.45 pattern DABBAD
.subckt cell_a DA GA DB GB S B
XMA DA GA S B sg13_hv_nmos w=0.3u l=0.45u ng=2 m=1
XMB DB GB S B sg13_hv_nmos w=0.3u l=0.45u ng=2 m=1
.ends
}

test netlist-array-letters {devices come out in letter order, dummies left out} -body {
    test::devices [kohma::mos_array_netlist cell_b {type pmos w 1 l 0.4 pattern DDCAACD}]
} -result {{XMA DA GA S B sg13_hv_pmos w=2u l=0.4u ng=2 m=1} {XMC DC GC S B sg13_hv_pmos w=2u l=0.4u ng=2 m=1}}

test netlist-pair {fingers count per device, w is the total} -body {
    test::devices [kohma::diff_pair_netlist cell_c {type nmos w 2.5 l 1 fingers 4}]
} -result {{XMA DA GA S B sg13_hv_nmos w=10u l=1u ng=4 m=1} {XMB DB GB S B sg13_hv_nmos w=10u l=1u ng=4 m=1}}

test netlist-mirror-diode {the reference gate is its drain} -body {
    kohma::mirror_netlist cell_d {type nmos w 1 l 1 ratio 4}
} -result {* mirror type nmos w 1 l 1 ratio 4 dummies 1 diode 1
.subckt cell_d DA DB S B
XMA DA DA S B sg13_hv_nmos w=2u l=1u ng=2 m=1
XMB DB DA S B sg13_hv_nmos w=8u l=1u ng=8 m=1
.ends
}

test netlist-mirror-gate {without the diode the gate is a port} -body {
    test::subckt_ports [kohma::mirror_netlist cell_e {type pmos w 1 l 1 ratio 2 diode 0}]
} -result {G DA DB S B}

test netlist-ring {a ring alone has one port and no device} -body {
    kohma::guard_ring_netlist cell_f {box {0 0 2 2} kind ptap net VSS}
} -result {* guard_ring box {0 0 2 2} kind ptap width 0.36 net VSS
.subckt cell_f VSS
.ends
}

test netlist-bad {the netlister checks its parameters too} -body {
    kohma::diff_pair_netlist cell_g {type nmos w 1 l 0.45 fingers 5}
} -returnCodes error -match glob -result {diff_pair: fingers must be even*}

tcltest::cleanupTests
