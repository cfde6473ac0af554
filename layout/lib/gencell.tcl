# Magic's device-generator hooks: NAME_convert and NAME_dialog for every
# generator, a guard on the toolkit's create and change, and a menu

namespace eval kohma {
    variable generators {mos_array diff_pair mirror cap_array guard_ring switch}
}

# A SPICE length (2u, 500n, 2e-6) in um.  A plain number of 1e-3 or more is
# taken as um already, and anything else is passed on for the check to refuse.
proc kohma::spice_um {value} {
    set text [string tolower [string trim $value]]
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|um|nm|u|n|m|p)?$} $text -> number suffix]} {
        return $value
    }
    set scale [dict get {"" 1 meg 1e12 m 1e3 u 1 um 1 n 1e-3 nm 1e-3 p 1e-6} $suffix]
    if {$suffix eq "" && abs($number) < 1e-3} {
        set scale 1e6
    }
    return [expr {round($number * $scale * 1000) / 1000.0}]
}

# SPICE instance parameters to a generator's own.  Keys are matched without
# case, w is the total of nf (or ng) fingers as in the kit's netlists, and
# m 1 is dropped.  Other keys pass unchanged, so the check names them.
proc kohma::convert {generator parameters} {
    set known [dict keys [kohma::${generator}_defaults]]
    set converted [dict create]
    set fingers ""
    dict for {key value} $parameters {
        set name [string tolower $key]
        switch -- $name {
            w - l - unit {
                dict set converted $name [kohma::spice_um $value]
            }
            nf - ng {
                set fingers $value
            }
            m {
                if {$value ne "1"} {
                    dict set converted m $value
                }
            }
            default {
                dict set converted $key $value
            }
        }
    }
    if {$fingers ne ""} {
        if {"fingers" in $known} {
            dict set converted fingers $fingers
        }
        if {[dict exists $converted w] && [string is integer -strict $fingers] && $fingers > 0} {
            set total [dict get $converted w]
            if {[string is double -strict $total]} {
                dict set converted w [expr {round($total / $fingers * 1000) / 1000.0}]
            }
        }
    }
    return $converted
}

# mos_array

proc kohma::mos_array_convert {parameters} {
    return [kohma::convert mos_array $parameters]
}

proc kohma::mos_array_dialog {parameters} {
    magic::add_selectlist type "Device type" {nmos pmos} $parameters
    magic::add_entry w "Finger width (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry pattern "Finger pattern (D for a dummy)" $parameters
}

# diff_pair

proc kohma::diff_pair_convert {parameters} {
    return [kohma::convert diff_pair $parameters]
}

proc kohma::diff_pair_dialog {parameters} {
    magic::add_selectlist type "Device type" {nmos pmos} $parameters
    magic::add_entry w "Finger width (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry fingers "Fingers per device (even)" $parameters
    magic::add_entry dummies "Dummies at each row end" $parameters
}

# mirror

proc kohma::mirror_convert {parameters} {
    return [kohma::convert mirror $parameters]
}

proc kohma::mirror_dialog {parameters} {
    magic::add_selectlist type "Device type" {nmos pmos} $parameters
    magic::add_entry w "Finger width (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry ratio "Ratio 1:N" $parameters
    magic::add_entry dummies "Dummies at each end" $parameters
    magic::add_checkbox diode "Gate tied to the reference drain" $parameters
}

# cap_array

proc kohma::cap_array_convert {parameters} {
    return [kohma::convert cap_array $parameters]
}

proc kohma::cap_array_dialog {parameters} {
    magic::add_entry unit "Unit side (um)" $parameters
    magic::add_entry groups "Group sizes in units" $parameters
    magic::add_entry dummies "Rings of dummy units" $parameters
    magic::add_entry common "Common plate (bottom, top or empty)" $parameters
}

# guard_ring

proc kohma::guard_ring_convert {parameters} {
    return [kohma::convert guard_ring $parameters]
}

proc kohma::guard_ring_dialog {parameters} {
    magic::add_entry box "Inner edge x1 y1 x2 y2 (um)" $parameters
    magic::add_selectlist kind "Tap" {ptap ntap} $parameters
    magic::add_entry width "Ring width (um)" $parameters
    magic::add_entry net "Port name" $parameters
}

# switch

proc kohma::switch_convert {parameters} {
    return [kohma::convert switch $parameters]
}

proc kohma::switch_dialog {parameters} {
    magic::add_selectlist type "Switch type" {nmos tgate} $parameters
    magic::add_entry w "Finger width (um)" $parameters
    magic::add_entry l "Length (um)" $parameters
    magic::add_entry fingers "Fingers per device" $parameters
}

# Magic's gencell_create and gencell_change print a failed check and then
# draw anyway, which leaves an empty instance and a second error from the
# drawing.  For library kohma the check runs here first, in an enter trace,
# and its error stops the toolkit before it touches the layout.
proc kohma::gencell_guard {command operation} {
    set arguments [lrange $command 1 end]
    switch -- [namespace tail [lindex $command 0]] {
        gencell_create {
            lassign $arguments type library parameters
        }
        gencell_change {
            lassign $arguments instance type library parameters
        }
        gencell_makecell {
            set type [namespace tail [lindex $arguments 0]]
            set library [string trimleft [namespace qualifiers [lindex $arguments 0]] :]
            set parameters [lrange $arguments 1 end]
        }
        default {
            return
        }
    }
    if {$library ne "kohma"} {
        return
    }

    # empty parameters mean the dialog's values
    if {$parameters eq ""} {
        set parameters [magic::gencell_getparams]
    }
    if {[dict exists $parameters gencell]} {
        set type [dict get $parameters gencell]
        set parameters [dict remove $parameters gencell]
    }
    if {[info commands ::kohma::${type}_check] eq ""} {
        error "kohma: unknown generator \"$type\""
    }
    kohma::check_kit
    kohma::${type}_check [dict merge [kohma::${type}_defaults] $parameters]
    return
}

proc kohma::guard_toolkit {} {
    foreach name {gencell_create gencell_change gencell_makecell} {
        set command ::magic::$name
        if {[info commands $command] eq ""} {
            continue
        }
        if {[lsearch -exact [trace info execution $command] {enter kohma::gencell_guard}] < 0} {
            trace add execution $command enter kohma::gencell_guard
        }
    }
}

# A KOHMA menu beside the kit's Devices menu of a layout window, for
# example kohma::add_menu .layout1
proc kohma::add_menu {frame} {
    variable generators
    magic::add_toolkit_menu $frame KOHMA kohma
    foreach generator $generators {
        magic::add_toolkit_command $frame $generator "magic::gencell kohma::$generator" kohma
    }
}

kohma::guard_toolkit
