# Tests of benches/start_time.tcl (start-up time and final bias current).
# Run: tclsh tests/start_time.test   (exits non-zero on any failure)
# Inputs in tests/cases/start_*.txt, written as piecewise-linear traces with known answers:
#   start_below    supply 0 -> 1.8 V over 10 us (90 % at 9 us); current 0 -> 2 uA from 12 to
#                  22 us: within 5 % at 21.5 us, so 12.5 us (from the ramp's start: 21.5,
#                  from its 10 %: 20.5, from its end: 11.5)
#   start_above    supply over 1 us (90 % at 0.9 us); current 0 -> 3 uA (2 to 5 us), down to
#                  2 uA at 15 us: first inside the band at 3.9 us, inside for good at 14 us,
#                  so 13.1 us (the first entry would give 3.0)
#   start_early    supply over 100 us (90 % at 90 us); current settled at 49.5 us: 0
#   start_never    current still ramping at the end: must fail, not read as 0
#   start_ringing  current swinging +-20 % to the end: must fail
#   start_short    run ends while the supply still ramps: must fail
#   start_unstarted  current 1 pA throughout: start 0, ibias ~0 (the bias_on row fails it)
#   start_garbled, start_nan  a line of two fields, a nan: must fail
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches start_time.tcl]
set cases [file join $here cases]
source $script

proc measure_case {name} {
    lassign [start_time::read_trace [file join $::cases $name]] t v i
    return [start_time::measure $t $v $i]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

test below-1 {settling from below, 90 % of a 10 us ramp} -body {
    lassign [measure_case start_below.txt] s ib
    list [near $s 12.5 0.05] [near $ib 2.0 0.001]
} -result {1 1}

test above-1 {settling from above after an overshoot: the last entry into the band} -body {
    lassign [measure_case start_above.txt] s ib
    list [near $s 13.1 0.05] [near $ib 2.0 0.001]
} -result {1 1}

test early-1 {settled before the supply reached 90 %: 0} -body {
    lassign [measure_case start_early.txt] s ib
    list [expr {$s == 0}] [near $ib 2.0 0.001]
} -result {1 1}

test unstarted-1 {a bias that never started reads about 0 uA} -body {
    lassign [measure_case start_unstarted.txt] s ib
    expr {abs($ib) < 0.001}
} -result 1

test never-1 {a current still ramping at the end fails} -body {
    measure_case start_never.txt
} -returnCodes error -match glob -result {*does not settle*}

test ringing-1 {a current that keeps swinging fails} -body {
    measure_case start_ringing.txt
} -returnCodes error -match glob -result {*does not settle*}

test short-1 {a run that ends during the supply ramp fails} -body {
    measure_case start_short.txt
} -returnCodes error -match glob -result {*supply is still moving*}

test missing-1 {a missing file fails} -body {
    measure_case start_missing.txt
} -returnCodes error -match glob -result {*no readable file*}

test garbled-1 {a line of two fields fails} -body {
    measure_case start_garbled.txt
} -returnCodes error -match glob -result {*2 fields*}

test garbled-2 {a nan fails} -body {
    measure_case start_nan.txt
} -returnCodes error -match glob -result {*not numeric*}

test script-1 {the script prints both figures as name = number} -body {
    exec tclsh $script [file join $cases start_below.txt]
} -result "start_us = 12.5\nibias_ua = 2"

test script-2 {the script exits non-zero on a file that does not settle} -body {
    catch {exec tclsh $script [file join $cases start_never.txt]}
} -result 1

test script-3 {the script exits non-zero on a missing file} -body {
    catch {exec tclsh $script [file join $cases start_missing.txt]}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
