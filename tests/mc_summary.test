# Tests of the mismatch-run summary (benches/mc_summary.tcl).
# Run: tclsh tests/mc_summary.test (exit 1 on any failure).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches mc_summary.tcl]
source $script
set cases [file join $here cases]
proc c {name} { global cases; return [file join $cases $name] }
set four [list [c mc_sample1] [c mc_sample2] [c mc_sample3] [c mc_sample4]]

# Known answer: 0.41 0.36 0.40 0.44: mean 0.4025, sample sigma 0.033040, limits 0.37..0.43
# leave sample 2 (low) and sample 4 (high) outside.
test known-mean {} -body {
    format %.4f [dict get [mc::summary mean 0.37 0.43 $four] mean]
} -result 0.4025
test known-sigma {sample sigma, not population (0.028614) nor twice} -body {
    format %.5f [dict get [mc::summary mean 0.37 0.43 $four] sigma]
} -result 0.03304
test outside-both-sides {one below, one above} -body {
    dict get [mc::summary mean 0.37 0.43 $four] outside
} -result {2 4}
test outside-reversed-order {the same samples given in the other order} -body {
    dict get [mc::summary mean 0.37 0.43 [lreverse $four]] outside
} -result {1 3}
test least-greatest {whatever the order} -body {
    set s [mc::summary mean - - [lreverse $four]]
    list [dict get $s least] [dict get $s greatest] [dict get $s inside]
} -result {0.36 0.44 4}
test max-only {} -body {
    dict get [mc::summary mean - 0.405 $four] outside
} -result {1 4}
test other-figure {a figure of the deck (run.log), not of the post script} -body {
    dict get [mc::summary idd_ua - 250 $four] mean
} -result 200.0
test missing-file {} -body { mc::summary mean 0.37 0.43 [list [c mc_sample1] [c mc_no_run]] } \
    -returnCodes error -match glob -result {no such file*}
test missing-figure {} -body { mc::summary mean 0.37 0.43 [list [c mc_sample1] [c mc_no_figure]] } \
    -returnCodes error -match glob -result {*holds no line 'mean = ...'}
test twice {once in run.log and once in post.log} -body { mc::summary mean 0.37 0.43 [list [c mc_sample1] [c mc_twice]] } \
    -returnCodes error -match glob -result {*2 times}
test nan {} -body { mc::summary mean 0.37 0.43 [list [c mc_sample1] [c mc_nan]] } \
    -returnCodes error -match glob -result {*not a finite number}
test garbled {} -body { mc::summary mean 0.37 0.43 [list [c mc_sample1] [c mc_garbled]] } \
    -returnCodes error -match glob -result {*not a finite number}
test bad-limit {} -body { mc::summary mean low 0.43 $four } \
    -returnCodes error -match glob -result {limit 'low'*}
test one-sample {} -body { mc::summary mean 0.37 0.43 [list [c mc_sample1]] } \
    -returnCodes error -match glob -result {*two samples or more*}
test prefix-name {a figure whose name ends another's is not taken for it} -body {
    mc::summary ua - - $four
} -returnCodes error -match glob -result {*holds no line 'ua = ...'}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} { exit 1 }
