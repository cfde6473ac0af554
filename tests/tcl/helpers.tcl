# helpers shared by the test files

namespace eval test {
    variable serial 0
}

# a cell name no earlier test has used
proc test::fresh {stem} {
    variable serial
    return ${stem}_[incr serial]
}

proc test::exists {cell} {
    return [expr {[cellname list exists $cell] ne "0"}]
}

# Magic's own rule count for a cell (a planted error in the tests shows
# that it can fail)
proc test::drc_count {cell} {
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    return $count
}

proc test::port_names {cell} {
    return [lmap pin [kohma::pins $cell] {lindex $pin 0}]
}

proc test::subckt_ports {text} {
    foreach line [split $text \n] {
        if {[string match ".subckt *" $line]} {
            return [lrange $line 2 end]
        }
    }
    error "no .subckt line"
}

proc test::devices {text} {
    return [lsearch -all -inline -glob [split $text \n] XM*]
}

proc test::fixed_bbox {cell} {
    load $cell
    set previous [units]
    units internal
    set box [property FIXED_BBOX]
    units {*}$previous
    return $box
}

# every value a multiple of the 0.5 um pin grid (internal units)
proc test::on_grid {values} {
    foreach value $values {
        if {$value % $kohma::grid} {
            return 0
        }
    }
    return 1
}

# rectangles of Magic's MIM contact layer in a saved cell, one per unit
proc test::mim_count {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set count 0
    set inside 0
    foreach line $lines {
        if {[string match "<< *" $line]} {
            set inside [expr {$line eq "<< mimcapcontact >>"}]
        } elseif {$inside && [string match "rect *" $line]} {
            incr count
        }
    }
    return $count
}
