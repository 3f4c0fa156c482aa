# Tests of benches/fu_drift.tcl (fu1, fu2 over temperature and their drift, from the wrdata
# files of benches/tune_temp.sp).
# Run: tclsh tests/fu_drift.test   (exits non-zero on a failure)
#
# Cases in tests/cases/fu_*.txt, written by a short script in the deck's wrdata layout:
# frequency 5 kHz to 5 MHz at 10 points a decade (31 rows), then real and imaginary parts of
# h1, h2, th, cm1, cm2; th = 1 + 1e-3 (T - 27); an integrator is h = -j k/f, so |h| = 1 at
# f = k exactly (log-log straight: the interpolation is exact).
#   fu_known_t<T>.txt, T = -40 -15 10 27 50 80 105:
#     k1 = 262 258 257 258 260 263 264 kHz, k2 = 61.0 60.4 60.3 60.5 60.8 61.5 61.8 kHz,
#     cm1 = 0.41 0.30 0.49 0.67 0.95 1.40 -1.87 mV, cm2 = -2.5 0.3 0.5 0.7 0.9 1.4 1.9 mV.
#     fu1_drift = 100 (264 - 257) / (1822/7) = 2.68935 %;
#     fu2_drift = 100 (61.8 - 60.3) / (426.3/7) = 2.46305 %; worst |cm1| 1.87, |cm2| 2.5 mV.
#   fu_reversed_t<T>.txt: the same lists in reverse temperature order (k1 = 264 at -40 C ...):
#     the same drifts and worst |cm|, per-temperature values reversed.
#   At 27 C (th = 1), cm1 = 0.67, cm2 = 0.7 mV, h2 = -j 60.5 kHz/f unless said:
#     fu_pole.txt         h1 = -j k/f / (1 + j f/fp), k = 260 kHz, fp = 2 MHz:
#                         fu1 = fp sqrt((sqrt(1 + 4 k^2/fp^2) - 1)/2) = 257.866 kHz,
#                         phase -97.35 deg
#     fu_x2.txt           k1 = 516 kHz, k2 = 121 kHz (twice the known 27 C file)
#     fu_swapped.txt      h1 = +j 258 kHz/f (inverted sign, phase +90)
#     fu_rising.txt       h1 = j f/258 kHz (a differentiator: |h1| < 1 at 5 kHz)
#     fu_no_crossing.txt  h2 = -j 20 MHz/f (|h2| = 4 at 5 MHz: no crossing in the sweep)
#     fu_cm_off.txt       cm1 = 80 mV
#   From fu_known_t27.txt: fu_garbled.txt (row 12 cut to 10 fields), fu_nan.txt (h2's real
#     part of row 16 is nan), fu_not_rising.txt (rows 9 and 10 swapped).
package require tcltest
namespace import ::tcltest::*
# scratch folders of the main tests go under the system's temporary folder, not the tree
configure -tmpdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] fu_drift_test_[pid]]
file mkdir [configure -tmpdir]

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set script [file join $here .. benches fu_drift.tcl]
source $script

proc rows_of {name} { fu::read_rows [file join $::cases $name] }
proc near_rel {x y tol} { expr {abs($x / $y - 1.0) <= $tol} }
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

# A fresh folder holding the known set under the deck's names fu_t<T>.txt, but for skip.
proc deck_dir {name {skip ""}} {
    set d [makeDirectory $name]
    foreach f [glob -nocomplain -directory $d *] { file delete $f }
    foreach t $fu::temps {
        if {$t eq $skip} continue
        file copy -force [file join $::cases fu_known_t$t.txt] [file join $d fu_t$t.txt]
    }
    return $d
}

test fu-known-27 {ideal integrators at 27 C: fu1 = 258 kHz, fu2 = 60.5 kHz} -body {
    lassign [fu::of_rows [rows_of fu_known_t27.txt] 27] f1 f2 c1 c2
    list [near_rel $f1 258e3 1e-6] [near_rel $f2 60.5e3 1e-6] [expr {$c1 == 0.67}] [expr {$c2 == 0.7}]
} -result {1 1 1 1}

test fu-factor-two {twice the Gm: 516 and 121 kHz, not the known 258 and 60.5} -body {
    lassign [fu::of_rows [rows_of fu_x2.txt] 27] f1 f2
    list [near_rel $f1 516e3 1e-6] [near_rel $f2 121e3 1e-6]
} -result {1 1}

test fu-pole {integrator with a pole at 2 MHz: 257.866 kHz (closed form)} -body {
    near_rel [lindex [fu::of_rows [rows_of fu_pole.txt] 27] 0] 257865.5 2e-4
} -result 1

test fu-known-set {the seven known files: per-temperature fu and the closed-form drifts} -body {
    lassign [fu::measure $cases fu_known_t] l1 l2 c1 c2
    set ok 1
    foreach a $l1 b {262e3 258e3 257e3 258e3 260e3 263e3 264e3} {
        if {![near_rel $a $b 1e-6]} { set ok 0 }
    }
    foreach a $l2 b {61.0e3 60.4e3 60.3e3 60.5e3 60.8e3 61.5e3 61.8e3} {
        if {![near_rel $a $b 1e-6]} { set ok 0 }
    }
    list $ok [near [fu::drift_pct $l1] 2.68935 1e-4] [near [fu::drift_pct $l2] 2.46305 1e-4] \
        [fu::worst_abs $c1] [fu::worst_abs $c2]
} -result {1 1 1 1.87 2.5}

test fu-reversed-set {the same values in reverse temperature order: same drifts, reversed fu} -body {
    lassign [fu::measure $cases fu_reversed_t] l1 l2 c1 c2
    list [near_rel [lindex $l1 0] 264e3 1e-6] [near_rel [lindex $l1 end] 262e3 1e-6] \
        [near [fu::drift_pct $l1] 2.68935 1e-4] [near [fu::drift_pct $l2] 2.46305 1e-4] \
        [fu::worst_abs $c1] [fu::worst_abs $c2]
} -result {1 1 1 1 1.87 2.5}

test fu-drift-order {drift of unequal values, both orders: 100 (2 - 1) / 1.5} -body {
    list [near [fu::drift_pct {1 2}] 66.6667 1e-3] [near [fu::drift_pct {2 1}] 66.6667 1e-3] \
        [near [fu::drift_pct {3 1 2}] 100.0 1e-9] [near [fu::drift_pct {2 1 3}] 100.0 1e-9]
} -result {1 1 1 1}

test fu-drift-equal {equal values: 0 %} -body {
    fu::drift_pct {5 5 5}
} -result 0.0

test fu-drift-one-value {one value is no drift: fails} -body {
    fu::drift_pct {5}
} -returnCodes error -match glob -result {*at least two*}

test fu-drift-nonpositive {a zero fu: fails} -body {
    fu::drift_pct {5 0 6}
} -returnCodes error -match glob -result {*not a positive number*}

test fu-swapped-sign {an inverted integrator (phase +90): fails} -body {
    fu::of_rows [rows_of fu_swapped.txt] 27
} -returnCodes error -match glob -result {*not an integrator's*}

test fu-rising {|h| rising through 1 (the wrong edge): fails} -body {
    fu::of_rows [rows_of fu_rising.txt] 27
} -returnCodes error -match glob -result {*<= 1 at the lowest frequency*}

test fu-no-crossing {|h2| never falls to 1 in the sweep: fails} -body {
    fu::of_rows [rows_of fu_no_crossing.txt] 27
} -returnCodes error -match glob -result {*no unity-gain crossing up to*}

test fu-garbled {a row of 10 fields: fails} -body {
    rows_of fu_garbled.txt
} -returnCodes error -match glob -result {*not 11*}

test fu-nan {a nan in the data: fails} -body {
    rows_of fu_nan.txt
} -returnCodes error -match glob -result {*not 11 numbers*}

test fu-not-rising {frequencies out of order: fails} -body {
    fu::of_rows [rows_of fu_not_rising.txt] 27
} -returnCodes error -match glob -result {*do not rise*}

test fu-cm-off {integrator 1's output common mode 80 mV off vcm: fails} -body {
    fu::of_rows [rows_of fu_cm_off.txt] 27
} -returnCodes error -match glob -result {*80.0 mV off vcm*}

test fu-wrong-temperature {the 27 C file read as -40 C: the thermometer disagrees, fails} -body {
    fu::of_rows [rows_of fu_known_t27.txt] -40
} -returnCodes error -match glob -result {*thermometer reads 27.00 C, not -40 C*}

test fu-missing-file {a missing file: fails} -body {
    rows_of fu_does_not_exist.txt
} -returnCodes error -match glob -result {*no such file*}

test fu-main-known {main on the deck's file names: figures printed, exit 0} -body {
    set d [deck_dir fu_main_known]
    set out [exec tclsh $script $d 2>@1]
    set v {}
    foreach name {fu1_drift_pct fu2_drift_pct fu1_khz_tm40 fu2_khz_t105 cm1_off_mv cm2_off_mv} {
        regexp -line "^$name = (\\S+)\$" $out -> x
        lappend v $x
    }
    lassign $v d1 d2 a b c1 c2
    list [near $d1 2.68935 1e-3] [near $d2 2.46305 1e-3] [near $a 262.0 1e-3] \
        [near $b 61.8 1e-3] $c1 $c2
} -result {1 1 1 1 1.87 2.50}

test fu-main-signoff-dir {main reads $SIGNOFF_DIR when no folder is given} -body {
    set d [deck_dir fu_main_env]
    set env(SIGNOFF_DIR) $d
    set out [exec tclsh $script 2>@1]
    unset env(SIGNOFF_DIR)
    regexp -line {^fu1_drift_pct = (\S+)$} $out -> x
    near $x 2.68935 1e-3
} -result 1

test fu-main-missing-temperature {one of the seven files missing: exit 1, no drift printed} -body {
    set d [deck_dir fu_main_missing 50]
    set code [catch {exec tclsh $script $d} msg opts]
    list [dict get $opts -code] [string match {*50 C: no such file*} $msg] \
        [string match *drift_pct* $msg]
} -result {1 1 0}

test fu-main-bad-file {one file garbled: exit 1} -body {
    set d [deck_dir fu_main_bad]
    file copy -force [file join $cases fu_garbled.txt] [file join $d fu_t27.txt]
    set code [catch {exec tclsh $script $d} msg opts]
    list [dict get $opts -code] [string match {*27 C:*not 11*} $msg]
} -result {1 1}

test fu-main-usage {two arguments: usage, exit 1} -body {
    set code [catch {exec tclsh $script a b} msg opts]
    list [dict get $opts -code] [string match *usage* $msg]
} -result {1 1}

set failed [expr {$::tcltest::numTests(Failed)}]
cleanupTests
file delete -force [configure -tmpdir]
exit [expr {$failed > 0}]
