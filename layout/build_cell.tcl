# Builds one cell from the repository root:
#   CELL=NAME magic -dnull -noconsole -rcfile <kit magicrc> layout/build_cell.tcl
# Magic in batch carries on after a Tcl error, so every error ends it here
# with exit status 1.

set cell [expr {[info exists env(CELL)] ? $env(CELL) : ""}]
if {[catch {
    if {$cell eq ""} {
        error "set CELL to the name of a script in layout/cells"
    }
    set script [file join layout cells $cell.tcl]
    if {![file exists $script]} {
        error "no cell script $script"
    }

    # the kit's magicrc seeds from the clock
    random seed 1
    drc off

    lappend auto_path [file normalize [file join layout lib]]
    package require kohma
    file mkdir [file join build mag] [file join build spice]
    source $script
} message]} {
    puts stderr "build_cell $cell: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
