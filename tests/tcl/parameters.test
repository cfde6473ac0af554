# Bad parameters fail in NAME_check, and kohma::make leaves no cell behind

package require tcltest 2.5
namespace import -force ::tcltest::*

set cases {
    mos_array w-below-minimum
        {type nmos w 0.14 l 0.45 pattern DABBAD}
        {mos_array: w 0.14 um is below the minimum of 0.15 um for sg13_hv_nmos}
    mos_array l-below-minimum-nmos
        {type nmos w 1 l 0.44 pattern DABBAD}
        {mos_array: l 0.44 um is below the minimum of 0.45 um for sg13_hv_nmos}
    mos_array l-below-minimum-pmos
        {type pmos w 1 l 0.39 pattern DABBAD}
        {mos_array: l 0.39 um is below the minimum of 0.40 um for sg13_hv_pmos}
    mos_array unknown-type
        {type nfet w 1 l 0.45 pattern DABBAD}
        {mos_array: unknown device type "nfet" (nmos or pmos)}
    mos_array odd-inner-run
        {type nmos w 1 l 0.45 pattern DABAD}
        {mos_array: pattern "DABAD" cannot share diffusion*even finger count}
    mos_array dummy-inside
        {type nmos w 1 l 0.45 pattern ADDA}
        {mos_array: pattern "ADDA" must be capital letters*}
    mos_array only-dummies
        {type nmos w 1 l 0.45 pattern DD}
        {mos_array: pattern "DD" must be capital letters*}
    mos_array missing-l
        {type nmos w 1 pattern DABBAD}
        {mos_array: parameter l is missing}
    mos_array missing-pattern
        {type nmos w 1 l 0.45}
        {mos_array: parameter pattern is missing}
    mos_array w-off-grid
        {type nmos w 1.002 l 0.45 pattern DABBAD}
        {mos_array: w 1.002 um is off the 0.005 um grid}
    mos_array w-not-a-number
        {type nmos w wide l 0.45 pattern DABBAD}
        {mos_array: w must be a number in um, got "wide"}
    mos_array unknown-key
        {type nmos w 1 l 0.45 pattern DABBAD nf 2}
        {mos_array: unknown parameter "nf"*}
    diff_pair odd-fingers
        {type nmos w 1 l 0.45 fingers 3}
        {diff_pair: fingers must be even for the two-row common centroid, got 3}
    diff_pair zero-fingers
        {type nmos w 1 l 0.45 fingers 0}
        {diff_pair: fingers must be at least 2, got 0}
    diff_pair w-below-minimum
        {type pmos w 0.1 l 0.5 fingers 2}
        {diff_pair: w 0.1 um is below the minimum of 0.15 um for sg13_hv_pmos}
    diff_pair l-below-minimum
        {type nmos w 1 l 0.4 fingers 2}
        {diff_pair: l 0.4 um is below the minimum of 0.45 um for sg13_hv_nmos}
    diff_pair unknown-type
        {type lvnmos w 1 l 0.45 fingers 2}
        {diff_pair: unknown device type "lvnmos" (nmos or pmos)}
    diff_pair missing-fingers
        {type nmos w 1 l 0.45}
        {diff_pair: parameter fingers is missing}
    mirror ratio-zero
        {type nmos w 1 l 0.45 ratio 0}
        {mirror: ratio must be at least 1, got 0}
    mirror ratio-fraction
        {type nmos w 1 l 0.45 ratio 2.5}
        {mirror: ratio must be an integer, got "2.5"}
    mirror ratio-text
        {type nmos w 1 l 0.45 ratio four}
        {mirror: ratio must be an integer, got "four"}
    mirror missing-ratio
        {type nmos w 1 l 0.45}
        {mirror: parameter ratio is missing}
    mirror missing-type
        {w 1 l 0.45 ratio 2}
        {mirror: parameter type is missing}
    mirror unknown-type
        {type npn w 1 l 0.45 ratio 2}
        {mirror: unknown device type "npn" (nmos or pmos)}
    mirror w-below-minimum
        {type nmos w 0.145 l 0.45 ratio 2}
        {mirror: w 0.145 um is below the minimum of 0.15 um for sg13_hv_nmos}
    mirror diode-not-boolean
        {type nmos w 1 l 0.45 ratio 2 diode yes}
        {mirror: diode must be 0 or 1, got "yes"}
    guard_ring zero-width-box
        {box {0 0 0 5} kind ptap}
        {guard_ring: box {0 0 0 5} has zero or negative size}
    guard_ring zero-height-box
        {box {0 2 4 2} kind ntap}
        {guard_ring: box {0 2 4 2} has zero or negative size}
    guard_ring short-box
        {box {0 0 4} kind ptap}
        {guard_ring: box must be {x1 y1 x2 y2} in um, got "0 0 4"}
    guard_ring unknown-kind
        {box {0 0 4 4} kind ring}
        {guard_ring: unknown kind "ring" (ptap or ntap)}
    guard_ring narrow
        {box {0 0 4 4} kind ptap width 0.2}
        {guard_ring: width 0.2 um is below 0.30 um*}
    guard_ring missing-box
        {kind ptap}
        {guard_ring: parameter box is missing}
    guard_ring missing-kind
        {box {0 0 4 4}}
        {guard_ring: parameter kind is missing}
}

foreach {generator name parameters message} $cases {
    test check-$generator-$name "$generator check refuses $name" -body {
        kohma::${generator}_check $parameters
    } -returnCodes error -match glob -result $message

    test make-$generator-$name "$generator with $name leaves no cell" -body {
        set cell [test::fresh bad_$generator]
        list [catch {kohma::make $cell $generator $parameters}] [test::exists $cell]
    } -result {1 0}
}

test check-not-a-dictionary {parameters that are no dictionary} -body {
    kohma::mirror_check {type nmos w}
} -returnCodes error -result {mirror: parameters must be a dictionary, got "type nmos w"}

test make-unknown-generator {an unknown generator is refused} -body {
    kohma::make [test::fresh bad] bandgap {}
} -returnCodes error -result {kohma: unknown generator "bandgap" (kohma::make takes cell generator parameters)}

test make-fails-half-way {a failure while painting removes the cell} -setup {
    rename kohma::paint_shapes kohma::paint_shapes_saved
    proc kohma::paint_shapes {shapes} {
        kohma::paint_shapes_saved [lrange $shapes 0 20]
        error "forced failure"
    }
    set cell [test::fresh half]
} -body {
    list [catch {kohma::make $cell mos_array {type nmos w 1 l 0.45 pattern DABBAD}} message] \
        $message [test::exists $cell]
} -cleanup {
    rename kohma::paint_shapes {}
    rename kohma::paint_shapes_saved kohma::paint_shapes
} -result {1 {forced failure} 0}

test make-wrong-kit {another technology is refused before a cell is made} -setup {
    rename kohma::technology kohma::technology_saved
    proc kohma::technology {} {return nokit}
    set cell [test::fresh nokit]
} -body {
    list [catch {kohma::make $cell diff_pair {type nmos w 1 l 0.45 fingers 2}} message] \
        $message [test::exists $cell]
} -cleanup {
    rename kohma::technology {}
    rename kohma::technology_saved kohma::technology
} -result {1 {kohma: Magic has technology "nokit" loaded, the generators draw ihp-sg13g2 layers} 0}

test draw-wrong-kit {drawing straight into a cell is refused too} -setup {
    rename kohma::technology kohma::technology_saved
    proc kohma::technology {} {return nokit}
    set cell [test::fresh nokit]
    cellname create $cell
    load $cell
} -body {
    kohma::guard_ring_draw {box {0 0 4 4} kind ptap}
} -cleanup {
    rename kohma::technology {}
    rename kohma::technology_saved kohma::technology
    kohma::discard $cell
} -returnCodes error -match glob -result {*"nokit"*}

test make-existing-cell {a cell name in use is refused and kept} -setup {
    set cell [test::fresh taken]
    cellname create $cell
} -body {
    list [catch {kohma::make $cell mirror {type nmos w 1 l 0.45 ratio 2}} message] $message \
        [test::exists $cell]
} -cleanup {
    kohma::discard $cell
} -match glob -result {1 {kohma: cell taken_* already exists} 1}

tcltest::cleanupTests
