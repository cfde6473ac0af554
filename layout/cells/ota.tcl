# Loop-filter OTA, folded cascode with CMFB and bias, mirrored about its vertical centre line

# Devices.  The fixed sinks are drawn without dummies, which would sit on
# FN and FP.
foreach {name generator parameters} {
    ota_tail      mirror    {type pmos w 10.0 l 1.0 ratio 10}
    ota_source    diff_pair {type pmos w 10.0 l 1.0 fingers 10}
    ota_input     diff_pair {type pmos w 4.0 l 0.45 fingers 12}
    ota_cascode_p mos_array {type pmos w 5.0 l 0.45 pattern DAAAAAAD}
    ota_cascode_n mos_array {type nmos w 5.0 l 0.5 pattern DAAAAAAD}
    ota_sink      diff_pair {type nmos w 2.07 l 3.0 fingers 16 dummies 0}
    ota_cm_sink   diff_pair {type nmos w 1.5 l 1.0 fingers 2}
    ota_cm_diode  mos_array {type nmos w 1.5 l 1.0 pattern DAAD}
    ota_cm_pair   diff_pair {type pmos w 2.0 l 1.0 fingers 2}
    ota_cm_tail   diff_pair {type pmos w 10.0 l 1.0 fingers 4}
    ota_bias      mirror    {type nmos w 2.0 l 3.0 ratio 1}
} {
    kohma::build $name $generator $parameters
    lassign [kohma::cell_size $name] width($name) height($name)
}

# floorplan, six rows from the CMFB at the bottom to the tail mirror on top
set gap 3.0
set width(ota) 65.0
set middle [expr {$width(ota) / 2}]

set row(cmfb) 2.0
set row(cm_sink) [expr {$row(cmfb) + $height(ota_cm_tail) + $gap}]
set row(sink) [expr {$row(cm_sink) + $height(ota_cm_sink) + $gap}]
set row(input) [expr {$row(sink) + $height(ota_sink) + $gap}]
set row(source) [expr {$row(input) + $height(ota_input) + $gap}]
set row(tail) [expr {$row(source) + $height(ota_source) + $gap}]
set height(ota) [expr {$row(tail) + $height(ota_tail) + 1.0}]

proc mirror {x} {
    return [expr {2 * $::middle - $x}]
}

# x on the left half for side n, its mirror image for side p
proc on_side {side x} {
    return [expr {$side eq "n" ? $x : [mirror $x]}]
}

proc centre {cell} {
    return [expr {$::middle - $::width($cell) / 2}]
}

# a cell left of the centre cell beside it, and its mirror image on the right
proc flank {cell beside y} {
    set x [expr {$::middle - $::width($beside) / 2 - $::gap - $::width($cell)}]
    return [list [kohma::place $cell $x $y] \
        [kohma::place_mirrored $cell [expr {[mirror $x] - $::width($cell)}] $y]]
}

cellname create ota
load ota

set tail [kohma::place ota_tail [centre ota_tail] $row(tail)]
set source [kohma::place ota_source [centre ota_source] $row(source)]
set cascode_p_y [expr {$row(source) + $height(ota_source) - $height(ota_cascode_p)}]
lassign [flank ota_cascode_p ota_source $cascode_p_y] cascode_pn cascode_pp
set input [kohma::place ota_input [centre ota_input] $row(input)]
set cascode_n_y [expr {$row(input) + $height(ota_input) - $height(ota_cascode_n)}]
lassign [flank ota_cascode_n ota_input $cascode_n_y] cascode_nn cascode_np
set sink [kohma::place ota_sink [centre ota_sink] $row(sink)]

# CMFB sinks, with MC7 beside them and MB1/MB2 right under the fixed sinks
set cm_sink [kohma::place ota_cm_sink [centre ota_cm_sink] $row(cm_sink)]
set cm_diode [kohma::place ota_cm_diode \
    [expr {[centre ota_cm_sink] - $gap - $width(ota_cm_diode)}] $row(cm_sink)]
set bias_y [expr {$row(cm_sink) + $height(ota_cm_sink) - $height(ota_bias)}]
set bias [kohma::place ota_bias [expr {[mirror [centre ota_cm_sink]] + $gap}] $bias_y]

set cm_tail [kohma::place ota_cm_tail [centre ota_cm_tail] $row(cmfb)]
set pair_y [expr {$row(cmfb) + $height(ota_cm_tail) - $height(ota_cm_pair)}]
lassign [flank ota_cm_pair ota_cm_tail $pair_y] cm_pair_n cm_pair_p

# Metal5 heights
set top_edge $height(ota)
set rail(avdd) [expr {$top_edge - 0.7}]
set rail(vss) 0.7
set rail(vss_cascode) [expr {$cascode_n_y - 0.7}]
set rail(vss_sink) [expr {$row(sink) - 0.7}]
set rail(vss_cm_sink) [expr {$row(cm_sink) - 0.7}]
set rail(avdd_input) [expr {$row(input) - 0.7}]
set rail(unfolded) [expr {[kohma::bus_center $source DA] - 1.5}]
set rail(fold) [expr {[kohma::bus_center $input DA] - 1.0}]
set rail(vbp) [expr {[kohma::bus_center $source GB] - 1.0}]
set rail(out) [expr {$row(source) + 8.5}]
set rail(cmb) [expr {$row(cm_sink) - 2.0}]
set rail(cm_tail) [expr {$row(cmfb) + $height(ota_cm_tail) - 2.5}]
set rail(vcm) [expr {[kohma::bus_center $cm_pair_n GB] - 2.5}]
set rail(vbp_cmfb) [expr {[kohma::bus_center $cm_tail GB] - 1.0}]
set rail(ibias) [expr {[kohma::bus_center $bias DA] - 3.0}]

# Metal4 tracks in um from the left edge.  The differential ones are given
# for side n and mirrored for side p.
set track(vss_edge) 1.0
set track(out) 14.5
set track(vcm) 16.0
set track(avdd_tail) {16.0 20.0}
set track(vss_cascode) 18.0
set track(unfolded_drop) 18.0
set track(vss_pair) 18.5
set track(cmb_pair) 20.0
set track(fold_drop) 20.5
set track(cm_tail_pair) 22.0
set track(avdd) 24.5
set track(vss_ring_sink) 25.0
set track(unfolded) 26.0
set track(vss_sink) 26.5
set track(vbp) 27.5
set track(cm_tail) 27.5
set track(fold) 29.0
set track(vbp_cmfb) 29.0
set track(cmb_sink) 30.1
set track(in) 30.5
set track(vss_cm_sink) 31.15
set track(vbp_down) 42.0
set track(ibias) 43.5

# AVDD: top strap, two columns over the tail and source pair, and a centre
# line down to the CMFB tails
set drops {}
foreach x [concat $track(avdd_tail) $track(avdd)] {
    lappend drops [list $x 1.0] [list [mirror $x] 1.0]
}
kohma::strap $rail(avdd) 1.4 0 $width(ota) $drops
foreach x $track(avdd_tail) {
    kohma::trunk $x 1.0 [list [list $tail S]] [list $rail(avdd)]
    kohma::trunk [mirror $x] 1.0 [list [list $tail S]] [list $rail(avdd)]
}
foreach x [list $track(avdd) [mirror $track(avdd)]] {
    kohma::trunk $x 1.0 [list [list $tail S] [list $source S]] [list $rail(avdd_input) $rail(avdd)]
    kohma::ring_stack $tail $x [expr {$row(tail) - 0.7}]
    kohma::ring_stack $source $x [expr {$row(source) - 0.7}]
}
kohma::strap $rail(avdd_input) 1.2 [expr {$track(avdd) - 0.5}] [expr {[mirror $track(avdd)] + 0.5}] \
    [list [list $track(avdd) 1.0] [list $middle 1.0] [list [mirror $track(avdd)] 1.0]]
kohma::ring_stack $input $middle $rail(avdd_input)
kohma::trunk $middle 1.0 [list [list $cm_tail S]] [list $rail(vss) $rail(avdd_input)]
kohma::ring_stack $cm_tail $middle $rail(vss)

# the cascode and CMFB pair rings reach AVDD through their neighbours' rings
kohma::ring_bridge $cascode_pn $source [expr {$cascode_p_y + 4.0}] 0.6
kohma::ring_bridge $source $cascode_pp [expr {$cascode_p_y + 4.0}] 0.6
kohma::ring_bridge $cm_pair_n $cm_tail [expr {$pair_y + 4.0}] 0.6
kohma::ring_bridge $cm_tail $cm_pair_p [expr {$pair_y + 4.0}] 0.6

# VSS: bottom strap, edge columns, straps under the nmos cascodes and sinks
set vss_edges [list [list $track(vss_edge) 1.2] [list [mirror $track(vss_edge)] 1.2]]
kohma::strap $rail(vss) 1.4 0 $width(ota) $vss_edges
foreach x [list $track(vss_edge) [mirror $track(vss_edge)]] {
    kohma::trunk $x 1.2 {} [list $rail(vss) $rail(vss_cascode)]
}
kohma::strap $rail(vss_cascode) 1.2 0.4 [expr {$track(vss_cascode) + 0.4}] \
    [list [list $track(vss_edge) 1.2] [list $track(vss_cascode) 0.8]]
kohma::strap $rail(vss_cascode) 1.2 [expr {[mirror $track(vss_cascode)] - 0.4}] [mirror 0.4] \
    [list [list [mirror $track(vss_cascode)] 0.8] [list [mirror $track(vss_edge)] 1.2]]
kohma::ring_stack $cascode_nn $track(vss_cascode) $rail(vss_cascode)
kohma::ring_stack $cascode_np [mirror $track(vss_cascode)] $rail(vss_cascode)

set drops $vss_edges
foreach x [list $track(vss_pair) $track(vss_ring_sink) $track(vss_sink) $track(vss_cm_sink)] \
    line {0.5 0.8 1.0 0.5} {
    lappend drops [list $x $line] [list [mirror $x] $line]
}
kohma::strap $rail(vss_sink) 1.2 0.4 [mirror 0.4] $drops
kohma::ring_stack $sink $track(vss_ring_sink) $rail(vss_sink)
kohma::ring_stack $sink [mirror $track(vss_ring_sink)] $rail(vss_sink)
foreach x [list $track(vss_sink) [mirror $track(vss_sink)]] {
    kohma::trunk $x 1.0 [list [list $sink S]] [list $rail(vss_sink)]
}

# The CMFB sinks tie their ring and source to the strap above through a
# column on each side.  MC7 and MB1/MB2 reach it through the CMFB sinks' ring.
foreach x [list $track(vss_cm_sink) [mirror $track(vss_cm_sink)]] {
    kohma::ring_stack $cm_sink $x $rail(vss_cm_sink)
    kohma::trunk $x 0.5 [list [list $cm_sink S]] [list $rail(vss_cm_sink) $rail(vss_sink)]
}
kohma::ring_bridge $cm_diode $cm_sink [expr {$row(cm_sink) + 2.5}] 0.6
kohma::ring_bridge $cm_sink $bias [expr {$bias_y + 3.5}] 0.6
kohma::trunk $track(vss_pair) 0.5 [list [list $cm_pair_n DA] [list $cm_diode S]] [list $rail(vss_sink)]
kohma::trunk [mirror $track(vss_pair)] 0.5 [list [list $cm_pair_p DA] [list $bias S]] \
    [list $rail(vss_sink)]

# input pair and its tail, which runs on the centre line
kohma::trunk $middle 1.0 [list [list $input S] [list $tail DB]]
kohma::trunk $track(in) 0.4 [list [list $input GA]] [list $top_edge]
kohma::trunk [mirror $track(in)] 0.4 [list [list $input GB]] [list $top_edge]

# The two halves of the folded cascode.  FN takes the input pair's DA and
# the sinks' DB, which keeps the two folding nodes within a few fF of each
# other.  The nmos cascodes are joined drain for source to put their end
# dummies on the output instead of the folding node.
foreach side {n p} device {A B} other {B A} {
    set fold [on_side $side $track(fold)]
    set fold_drop [on_side $side $track(fold_drop)]
    kohma::trunk $fold 0.5 [list [list $input D$device] [list $sink D$other] [list $cm_sink D$device]]
    kohma::strap $rail(fold) 0.5 $fold_drop $fold [list [list $fold_drop 0.5] [list $fold 0.5]]
    kohma::trunk $fold_drop 0.5 [list [list [set cascode_n$side] DA]] [list $rail(fold)]

    set unfolded [on_side $side $track(unfolded)]
    set unfolded_drop [on_side $side $track(unfolded_drop)]
    kohma::trunk $unfolded 0.4 [list [list $source D$device]] [list $rail(unfolded)]
    kohma::strap $rail(unfolded) 0.5 $unfolded_drop $unfolded \
        [list [list $unfolded_drop 0.4] [list $unfolded 0.4]]
    kohma::trunk $unfolded_drop 0.4 [list [list [set cascode_p$side] S]] [list $rail(unfolded)]

    # output, cascode gates
    set out [on_side $side $track(out)]
    kohma::trunk $out 0.5 [list [list [set cascode_p$side] DA] [list [set cascode_n$side] S] \
        [list [set cm_pair_$side] GA]] [list $rail(out)]
    kohma::strap $rail(out) 0.5 [on_side $side 0] $out [list [list $out 0.5]]
    kohma::trunk [on_side $side $track(vcm)] 0.5 [list [list [set cascode_p$side] GA] \
        [list [set cascode_n$side] GA] [list [set cm_pair_$side] GB]] [list $rail(vcm)]

    # CMFB pair: its tail (MC6 for side n, MC5 for side p) and its diode side
    set pair [on_side $side $track(cm_tail_pair)]
    set tail_drop [on_side $side $track(cm_tail)]
    set tail_device [expr {$side eq "n" ? "B" : "A"}]
    kohma::trunk $pair 0.5 [list [list [set cm_pair_$side] S]] [list $rail(cm_tail)]
    kohma::trunk $tail_drop 0.5 [list [list $cm_tail D$tail_device]] [list $rail(cm_tail)]
    kohma::strap $rail(cm_tail) 0.5 $pair $tail_drop [list [list $pair 0.5] [list $tail_drop 0.5]]
    kohma::trunk [on_side $side $track(cmb_sink)] 0.5 [list [list $cm_sink GB] [list $cm_sink GA]] \
        [list $rail(cmb)]
}
kohma::strap $rail(vcm) 0.5 0 [mirror $track(vcm)] \
    [list [list $track(vcm) 0.5] [list [mirror $track(vcm)] 0.5]]

# CMB, with MC7 on the left pair's column
kohma::trunk $track(cmb_pair) 0.5 [list [list $cm_pair_n DB] [list $cm_diode GA] [list $cm_diode DA]]
kohma::trunk [mirror $track(cmb_pair)] 0.5 [list [list $cm_pair_p DB]] [list $rail(cmb)]
set drops {}
foreach x [list $track(cmb_pair) $track(cmb_sink) [mirror $track(cmb_sink)] [mirror $track(cmb_pair)]] {
    lappend drops [list $x 0.5]
}
kohma::strap $rail(cmb) 0.5 $track(cmb_pair) [mirror $track(cmb_pair)] $drops

# VBP: the diode of the tail mirror, the source pair, the CMFB tails and
# the bias mirror's output, which comes down beside the input pair
foreach x [list $track(vbp) [mirror $track(vbp)]] {
    kohma::trunk $x 0.5 [list [list $source GB] [list $source GA] [list $tail DA]] [list $rail(vbp)]
}
kohma::strap $rail(vbp) 0.5 $track(vbp) $track(vbp_down) [list [list $track(vbp) 0.5] \
    [list [mirror $track(vbp)] 0.5] [list $track(vbp_down) 0.5]]
kohma::trunk $track(vbp_down) 0.5 [list [list $bias DB]] [list $rail(vbp_cmfb) $rail(vbp)]
foreach x [list $track(vbp_cmfb) [mirror $track(vbp_cmfb)]] {
    kohma::trunk $x 0.5 [list [list $cm_tail GB] [list $cm_tail GA]] [list $rail(vbp_cmfb)]
}
kohma::strap $rail(vbp_cmfb) 0.5 $track(vbp_cmfb) $track(vbp_down) [list \
    [list $track(vbp_cmfb) 0.5] [list [mirror $track(vbp_cmfb)] 0.5] [list $track(vbp_down) 0.5]]

# IBIAS: the diode MB1 and the gates of the fixed sinks
kohma::trunk $track(ibias) 0.5 [list [list $bias DA] [list $sink GB] [list $sink GA]] [list $rail(ibias)]
kohma::strap $rail(ibias) 0.5 $track(ibias) $width(ota) [list [list $track(ibias) 0.5]]

# ports on the cell's edges, in the schematic's order
set right $width(ota)
set pins {}
foreach {name layer x1 y1 x2 y2} [list \
    AVDD m5 0 [expr {$top_edge - 1.4}] $right $top_edge \
    VSS m5 0 0 $right 1.4 \
    INP m4 [expr {$track(in) - 0.2}] [expr {$top_edge - 0.5}] [expr {$track(in) + 0.2}] $top_edge \
    INN m4 [expr {[mirror $track(in)] - 0.2}] [expr {$top_edge - 0.5}] \
        [expr {[mirror $track(in)] + 0.2}] $top_edge \
    OUTP m5 [expr {$right - 0.5}] [expr {$rail(out) - 0.25}] $right [expr {$rail(out) + 0.25}] \
    OUTN m5 0 [expr {$rail(out) - 0.25}] 0.5 [expr {$rail(out) + 0.25}] \
    VCM m5 0 [expr {$rail(vcm) - 0.25}] 0.5 [expr {$rail(vcm) + 0.25}] \
    IBIAS m5 [expr {$right - 0.5}] [expr {$rail(ibias) - 0.25}] $right [expr {$rail(ibias) + 0.25}]] {
    lappend pins [list $name $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {kohma::to_internal $value}]]
}
kohma::make_ports $pins
kohma::fixed_bbox [kohma::to_internal $width(ota)] [kohma::to_internal $height(ota)]
kohma::save_cell ota build/mag
