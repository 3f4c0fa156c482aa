# Tests of benches/pm.tcl (phase margin from a wrdata loop-gain file).
# Run: tclsh tests/pm.test   (exits non-zero on a failure)
# Cases in tests/cases/pm_*.txt: L = A/((1 + s/p1)(1 + s/p2)) written as wrdata would,
# p1 = 1 kHz, p2 = 1 MHz; known answers computed in closed form:
#   A = 1000: fu = 786.2 kHz, PM = 51.90 deg;  A = 2000: fu = 1.250 MHz, PM = 38.71 deg;
#   one pole (A = 1000, p1 = 1 kHz): PM = 90.06 deg.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
source [file join $here .. benches pm.tcl]

proc pm_of {name} {
    lindex [pm::margin [pm::read_rows [file join $::cases $name]]] 0
}
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

test pm-known-two-pole {two-pole loop: 51.90 deg} -body {
    near [pm_of pm_two_pole.txt] 51.90 0.3
} -result 1

test pm-known-two-pole-fu {two-pole loop: crossing at 786 kHz} -body {
    set fu [lindex [pm::margin [pm::read_rows [file join $cases pm_two_pole.txt]]] 1]
    expr {abs($fu / 786151.0 - 1.0) < 0.01}
} -result 1

test pm-factor-two {twice the gain: 38.71 deg, not the 51.90 of the nominal loop} -body {
    set a [pm_of pm_two_pole_x2.txt]
    list [near $a 38.71 0.3] [expr {abs($a - [pm_of pm_two_pole.txt]) > 10}]
} -result {1 1}

test pm-one-pole {one pole: 90.06 deg} -body {
    near [pm_of pm_one_pole.txt] 90.06 0.3
} -result 1

test pm-inverted-sign {the same loop with its sign inverted must not give a margin} -body {
    pm_of pm_inverted.txt
} -returnCodes error -match glob -result {*positive feedback*}

test pm-no-crossing {|L| never reaches 1 within the file: fails} -body {
    pm_of pm_no_crossing.txt
} -returnCodes error -match glob -result {*no unity-gain crossing*}

test pm-garbled {a line with two fields: fails} -body {
    pm_of pm_garbled.txt
} -returnCodes error -match glob -result {*not 3*}

test pm-nan {a nan in the data: fails} -body {
    pm_of pm_nan.txt
} -returnCodes error -match glob -result {*not 3 numbers*}

test pm-missing {a missing file: fails} -body {
    pm_of pm_does_not_exist.txt
} -returnCodes error -match glob -result {*no such file*}

test pm-main-two-files {main prints one line per file, in order, and returns 0} -body {
    set out [exec tclsh [file join $here .. benches pm.tcl] \
        [file join $cases pm_two_pole.txt] [file join $cases pm_two_pole_x2.txt] 2>@1]
    set lines [lsearch -all -inline [split $out "\n"] {pm_deg = *}]
    set v0 [lindex [lindex $lines 0] 2]
    set v1 [lindex [lindex $lines 1] 2]
    list [llength $lines] [near $v0 51.90 0.3] [near $v1 38.71 0.3]
} -result {2 1 1}

test pm-main-bad-file {main exits non-zero when any file is bad} -body {
    catch {exec tclsh [file join $here .. benches pm.tcl] \
        [file join $cases pm_two_pole.txt] [file join $cases pm_garbled.txt]} msg opts
    dict get $opts -code
} -result 1

test pm-main-no-args {main without a file prints its usage and exits non-zero} -body {
    catch {exec tclsh [file join $here .. benches pm.tcl]} msg opts
    list [dict get $opts -code] [string match *usage* $msg]
} -result {1 1}

set failed [expr {$::tcltest::numTests(Failed)}]
cleanupTests
exit [expr {$failed > 0}]
