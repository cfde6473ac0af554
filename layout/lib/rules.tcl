# Layout rules of the generators in um: the kit's rules under their own
# names, then the generators' own dimensions, several built from them

# at least two decimals, as the kit writes its rules
proc kohma::decimal {value} {
    set text [format %.3f $value]
    regsub {0$} $text "" text
    return $text
}

namespace eval kohma {
    variable rules [dict create]

    # kit rules (MIM.f and M1.d are areas in um2)
    dict set rules Act.a 0.15
    dict set rules Gat.a3 0.45
    dict set rules Gat.a4 0.40
    dict set rules Gat.c 0.18
    dict set rules Gat.d 0.07
    dict set rules Cnt.a 0.16
    dict set rules Cnt.c 0.07
    dict set rules Cnt.f 0.11
    dict set rules M1.c1 0.05
    dict set rules M1.d 0.09
    dict set rules NW.e1 0.62
    dict set rules NW.f1 0.62
    dict set rules pSD.i1 0.40
    dict set rules MIM.a 1.14
    dict set rules MIM.c 0.60
    dict set rules MIM.f 1.30
    dict set rules TM1.a 1.64
    dict set rules TM1.b 1.64
    dict set rules TV1.a 0.42
    dict set rules TV1.d 0.42

    # diffusion under a contact, and its width in a dogbone, where the
    # widened diffusion keeps Gat.d to the gate
    dict set rules contact_height [kohma::decimal [expr {[dict get $rules Cnt.a] + 2 * [dict get $rules Cnt.c]}]]
    dict set rules dogbone_gate_to_contact [kohma::decimal [expr {[dict get $rules Gat.d] + [dict get $rules Cnt.c]}]]

    # Metal1 straps 0.26 um wide, at least 0.36 um long for M1.d
    dict set rules strap_half 0.13
    dict set rules strap_min 0.36

    # Magic's drawn via1 to via4, and the Metal2 and Metal3 wires
    dict set rules via 0.20
    dict set rules via_half 0.10
    dict set rules wire_half 0.13

    # Gate tracks below a row.  The level offset keeps level 0's Metal1
    # 0.18 um off the straps.
    dict set rules level_offset 0.29
    dict set rules level_pitch 0.44
    dict set rules stub_pitch 0.50

    # Tap rings.  The ring keeps pSD.i1 from every gate (pSD.j1 is the same
    # for nmos), and an ntap ring's n-well encloses it by NW.e1.
    dict set rules ring_width 0.36
    dict set rules ring_min_width [dict get $rules contact_height]

    # bus clearances above the straps and below the deepest gate track
    dict set rules bus_clearance 0.20
    dict set rules gate_bus_clearance 0.30

    # A tgate's rows lie this far apart, for the NW.f1 clearance between the
    # ptap ring and the pmos n-well plus both rings and their margins.
    dict set rules switch_row_gap 2.80

    # The smallest square MIM unit meets both MIM.a and MIM.f, on the grid.
    dict set rules mim_min [kohma::decimal [expr {max([dict get $rules MIM.a], \
        ceil(sqrt([dict get $rules MIM.f]) / 0.005 - 1e-6) * 0.005)}]]

    # cap_array.  The drawn via5 is TV1.a with 0.1 um each side, because
    # Magic writes a TopVia1 cut only 0.1 um inside it.
    dict set rules via5 [kohma::decimal [expr {[dict get $rules TV1.a] + 0.20}]]
    dict set rules m5_space 0.30
    dict set rules mimcc_to_via5 1.20
    dict set rules bottom_stub 0.40
    dict set rules top_stub 0.62
    dict set rules bus_width 0.30
    dict set rules bus_pitch 0.60
    dict set rules top_gap 0.60
    dict set rules bus_margin 0.50
    dict set rules column_gap 1.00

    # Routing between placed cells.  A drawn via's metal covers it by
    # via_cover on two opposite sides, and a via stack has 0.8 um pads.
    dict set rules via_cover 0.05
    dict set rules via_height 0.20
    dict set rules stack_pad 0.80
    dict set rules stack_cut 0.62
}

proc kohma::rule_um {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "kohma: no rule $name"
    }
    return [dict get $rules $name]
}

# the one conversion of a rule to internal units
proc kohma::rule {name} {
    return [kohma::to_internal [kohma::rule_um $name]]
}
