# Tests of benches/tune_start.tcl (power-up time of the tuning loop and the DAC reference).
# Run: tclsh tests/tune_start.test   (exits non-zero on any failure)
# Inputs in tests/cases/tstart_*.txt, piecewise-linear traces with known answers (columns:
# time, supply, vtune, DAC reference, tuning lock ratio, DAC-reference lock ratio):
#   tstart_known     supply over 1 us (90 % at 0.9 us); vtune 1.8 -> 1.0 V from 2 to 12 us
#                    (within 1 % at 11.875 us), the reference 0 -> 0.2 V from 1 to 31 us (within
#                    1 % at 30.7 us): 29.8 us, the later of the two (the earlier would give
#                    10.975; from the ramp's start 30.7, from its end 29.7)
#   tstart_swapped   the same with vtune the later one: vtune in band at 41.5 us, the
#                    reference at 9.91 us: 40.6 us
#   tstart_early     supply over 100 us (90 % at 90 us), both settled by 50 us: 0
#   tstart_unlocked  the tuning loop ends at half its target, settled: must fail
#   tstart_dunlocked the DAC reference ends 10 % low, settled: must fail
#   tstart_never     vtune still ramping at the end: must fail
#   tstart_ringing   the reference swinging +-5 % to the end: must fail
#   tstart_garbled   a line of five fields: must fail; a missing file must fail
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches tune_start.tcl]
set cases [file join $here cases]
source $script

proc measure_case {name} {
    lassign [tune_start::read_trace [file join $::cases $name]] t v vt vd lt ld
    return [tune_start::measure $t $v $vt $vd $lt $ld]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

test known-1 {the later of the two signals, from the supply's 90 % point} -body {
    lassign [measure_case tstart_known.txt] s a b
    list [near $s 29.8 0.02] [near $a 1.0 1e-6] [near $b 0.2 1e-6]
} -result {1 1 1}

test swapped-1 {vtune the later one: its time is taken} -body {
    lassign [measure_case tstart_swapped.txt] s a b
    near $s 40.6 0.02
} -result 1

test early-1 {settled before the supply reached 90 %: 0} -body {
    lassign [measure_case tstart_early.txt] s a b
    expr {$s == 0}
} -result 1

test unlocked-1 {a tuning loop settled out of lock fails} -body {
    measure_case tstart_unlocked.txt
} -returnCodes error -match glob -result {*tuning loop ends out of lock*}

test unlocked-2 {a DAC reference settled out of lock fails} -body {
    measure_case tstart_dunlocked.txt
} -returnCodes error -match glob -result {*DAC reference ends out of lock*}

test never-1 {vtune still ramping at the end fails} -body {
    measure_case tstart_never.txt
} -returnCodes error -match glob -result {*vtune holds*does not settle*}

test ringing-1 {a reference that keeps swinging fails} -body {
    measure_case tstart_ringing.txt
} -returnCodes error -match glob -result {*DAC reference holds*does not settle*}

test garbled-1 {a line of five fields fails} -body {
    measure_case tstart_garbled.txt
} -returnCodes error -match glob -result {*5 fields*}

test missing-1 {a missing file fails} -body {
    measure_case tstart_missing.txt
} -returnCodes error -match glob -result {*no readable file*}

test script-1 {the script prints the three figures as name = number} -body {
    exec tclsh $script [file join $cases tstart_known.txt]
} -result "settle_us = 29.8\nvtune_v = 1\nvdref_v = 0.2"

test script-2 {the script exits non-zero on a loop out of lock} -body {
    catch {exec tclsh $script [file join $cases tstart_unlocked.txt]}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
