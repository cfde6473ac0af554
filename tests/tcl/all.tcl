# Generator tests, run inside Magic from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/tcl/all.tcl
# Magic in batch carries on after errors, so the exit status is set here.

package require tcltest 2.5

# Magic's interpreter lacks the clock ensemble, which tcltest calls, so it
# is rebuilt from the ::tcl::clock commands that are there.
if {[info commands ::clock] eq ""} {
    namespace eval ::tcl::clock {
        namespace ensemble create -command ::clock \
            -subcommands {add clicks format microseconds milliseconds scan seconds}
    }
}

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set failed 1
if {[catch {
    random seed 1
    lappend auto_path [file join $root layout lib]
    package require kohma
    source [file join $here helpers.tcl]

    set scratch [file join $root build gen tcltest]
    file mkdir $scratch
    tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 -file *.test
    set failed [tcltest::runAllTests]
} message]} {
    puts stderr "all.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit [expr {$failed ? 1 : 0}]
