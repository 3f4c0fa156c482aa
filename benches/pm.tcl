# Phase margin of a loop from its ac loop gain.
#
# Usage: tclsh benches/pm.tcl FILE [FILE ...]
#   Each FILE is what a deck wrote with `wrdata` under `set wr_singlescale` (an optional first
#   line of column names, then one line per frequency, three numbers: frequency, real part,
#   imaginary part of the loop gain L). A FILE not found as given is looked up in $SIGNOFF_DIR.
#   L is the gain around the loop with the feedback's own sign: L = -v(return)/v(injected),
#   positive at low frequency for negative feedback.
# Prints `pm_deg = X` for each FILE, in order: 180 + the phase of L (unwrapped from the lowest
#   frequency) where |L| first falls through 1, interpolated in log frequency.
# Exits 1, with the reason on stderr, on a missing or garbled file, fewer than two rows,
#   frequencies not rising, |L| <= 1 already at the lowest frequency or never reaching 1, or a
#   lowest-frequency phase beyond +-120 degrees (positive feedback: the loop's sign is wrong).

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] unity.tcl]

namespace eval pm {}

# Rows {f re im} of a wrdata file; any line that is not three finite numbers is an error
# (the first line may be a header of names).
proc pm::read_rows {path} {
    set rows [wrdata::rows $path 3 ""]
    if {[llength $rows] < 2} { error "$path holds [llength $rows] data rows, fewer than 2" }
    return $rows
}

# Phase margin in degrees from rows {f re im}; returns {pm_deg fu_hz}.
proc pm::margin {rows} {
    lassign [unity::crossing $rows 1] fu phu ph0
    if {abs($ph0) > 120.0} {
        error "loop gain phase at the lowest frequency is [format %.1f $ph0] degrees: positive feedback (wrong sign)"
    }
    return [list [expr {180.0 + $phu}] $fu]
}

proc pm::resolve {path} {
    if {[file exists $path]} { return $path }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set p [file join $::env(SIGNOFF_DIR) $path]
        if {[file exists $p]} { return $p }
    }
    return $path
}

proc pm::main {argv} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh benches/pm.tcl FILE \[FILE ...\]"
        return 1
    }
    foreach a $argv {
        if {[catch {pm::margin [pm::read_rows [pm::resolve $a]]} res]} {
            puts stderr "pm.tcl: $a: $res"
            return 1
        }
        lassign $res pmd fu
        puts stderr "pm.tcl: $a: unity-gain crossing at [format %.4g $fu] Hz"
        puts "pm_deg = [format %.2f $pmd]"
    }
    return 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "pm.tcl"} {
    exit [pm::main $::argv]
}
