# Tests of benches/capbank.tcl (effective C and switched-bank tau of the capacitor banks).
# Run: tclsh tests/capbank.test   (exits non-zero on any failure)
# Synthetic tables (written to a temporary folder) of a base capacitor C0 and three switched
# banks Cb, each behind two gates of Ron: Y(slow) = jwC0 + 3/(2 Ron + 1/(jwCb)), Y(fast) = jwC0,
# at 63 kHz, 252 kHz and 5 MHz, common mode 0.65 to 1.15 V:
#   C0 = Cb = 12.2 pF, Ron = 300 Ohm: tau 7.32 ns (ratio 0.4685), eff 48.8 pF, fast 12.2 pF,
#   within 1 %; Ron = 600 Ohm reads twice that (a factor of 2 is caught);
#   Ron larger at the low end, then at the high end: the worst is found in both orders;
#   a large Ron outside C1's swing (0.65, 1.15 V) is left out for C1, counted for C2;
#   modes swapped, a missing end of the swing, a missing file, an empty file, a file of names
#   only, a garbled line (tests/cases/capbank_garbled.txt), a nan and a cell 3 fail.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches capbank.tcl]
set cases [file join $here cases]
source $script

set tmp [file join [temporaryDirectory] capbank_cases_[pid]]
file mkdir $tmp

# ron1, ron2: dicts cm -> Ron per gate (Ohm) for cells 1 and 2 (a missing cm uses dflt).
# opts: -swap 1 writes the slow admittance under mode 0 and the fast under mode 1;
#       -drop {cm} leaves those common modes out; -c0/-cb in F for both cells.
proc synth {name ron1 ron2 args} {
    set o [dict merge {-swap 0 -drop {} -c0 12.2e-12 -cb 12.2e-12 -dflt 300.0} $args]
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts $fh "cm_v f_hz cell mode re_y_s im_y_s"
    set pi [expr {acos(-1.0)}]
    foreach cm {0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0 1.05 1.1 1.15} {
        if {$cm in [dict get $o -drop]} continue
        foreach f {63e3 252e3 5e6} {
            set w [expr {2.0 * $pi * $f}]
            foreach cell {1 2} rmap [list $ron1 $ron2] {
                set r [dict get $o -dflt]
                if {[dict exists $rmap $cm]} { set r [dict get $rmap $cm] }
                set c0 [dict get $o -c0]; set cb [dict get $o -cb]
                # 1/(2R + 1/(jwCb)) = jwCb/(1 + j w 2R Cb)
                set a [expr {$w * 2.0 * $r * $cb}]
                set den [expr {1.0 + $a * $a}]
                set ybr [expr {$w * $cb * $a / $den}]
                set ybi [expr {$w * $cb / $den}]
                set sr [expr {3.0 * $ybr}]
                set si [expr {$w * $c0 + 3.0 * $ybi}]
                set fi [expr {$w * $c0}]
                set ms 1; set mf 0
                if {[dict get $o -swap]} { set ms 0; set mf 1 }
                puts $fh [format "%s %s %d %d %.10e %.10e" $cm $f $cell $ms $sr $si]
                puts $fh [format "%s %s %d %d %.10e %.10e" $cm $f $cell $mf 0.0 $fi]
            }
        }
    }
    close $fh
    return $path
}
proc figs {path cell} {
    return [capbank::measure [capbank::read_table $path] $cell]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc run_script {path} {
    set code [catch {exec tclsh $::script $path 2>@1} out]
    return [list $code $out]
}

test known-300 {Ron 300 Ohm, 12.2 pF: tau 7.32 ns, eff 48.8 pF, fast 12.2 pF} -body {
    set r [figs [synth k300.txt {} {}] 1]
    list [near [dict get $r tau_ns] 7.32 0.07] [near [dict get $r tau_ratio] 0.4685 0.005] \
        [near [dict get $r ron_ohm] 300 3] [near [dict get $r bank_pf] 12.2 0.12] \
        [near [dict get $r eff_pf] 48.8 0.5] [near [dict get $r fast_pf] 12.2 0.12]
} -result {1 1 1 1 1 1}

test factor2 {Ron 600 Ohm reads 14.64 ns, not 7.32} -body {
    set r [figs [synth k600.txt {} {} -dflt 600.0] 1]
    list [near [dict get $r tau_ns] 14.64 0.15] [near [dict get $r tau_ns] 7.32 0.5]
} -result {1 0}

test cell2 {cell 2 with 6.51 pF banks and Ron 500 Ohm: tau 6.51 ns} -body {
    set r [figs [synth c2.txt {} {} -c0 6.51e-12 -cb 6.51e-12 -dflt 500.0] 2]
    list [near [dict get $r tau_ns] 6.51 0.07] [near [dict get $r fast_pf] 6.51 0.07] \
        [near [dict get $r eff_pf] 26.04 0.3]
} -result {1 1 1}

test worst-low {Ron 900 Ohm at 0.75 V, 300 elsewhere: worst at 0.75 V} -body {
    set r [figs [synth wl.txt {0.75 900.0 1.05 400.0} {}] 1]
    list [near [dict get $r tau_ns] 21.96 0.2] [dict get $r tau_cm_v] [near [dict get $r ron_ohm] 900 9]
} -result {1 0.750 1}

test worst-high {the same values in the other order: worst at 1.05 V} -body {
    set r [figs [synth wh.txt {0.75 400.0 1.05 900.0} {}] 1]
    list [near [dict get $r tau_ns] 21.96 0.2] [dict get $r tau_cm_v]
} -result {1 1.050}

test swing-c1 {Ron 3 kOhm at 0.65 and 1.15 V lies outside C1's swing: left out} -body {
    set r [figs [synth sw.txt {0.65 3000.0 1.15 3000.0} {}] 1]
    near [dict get $r tau_ns] 7.32 0.07
} -result 1

test swing-c2 {the same Ron at 1.15 V is inside C2's swing: counted} -body {
    set r [figs [synth sw2.txt {} {1.15 3000.0}] 2]
    list [near [dict get $r tau_ns] 73.2 0.7] [dict get $r tau_cm_v]
} -result {1 1.150}

test swapped {modes swapped fails} -body {
    figs [synth swap.txt {} {} -swap 1] 1
} -returnCodes error -match glob -result {*modes swapped*}

test missing-end {a sweep that stops short of vcm + 0.15 V fails} -body {
    figs [synth short.txt {} {} -drop {1.05 1.1 1.15}] 1
} -returnCodes error -match glob -result {*no point*cm 1.050*}

test script-ok {the script prints sixteen figures and exits 0} -body {
    lassign [run_script [synth ok.txt {} {}]] code out
    list $code [llength [regexp -all -inline -line {^c[12]_\w+ = [-0-9.e+]+$} $out]] \
        [regexp {c1_tau_ns = 7\.3\d\d} $out]
} -result {0 16 1}

test script-fail-quiet {a failing table prints no figure} -body {
    lassign [run_script [synth swap2.txt {} {} -swap 1]] code out
    list $code [regexp { = } $out]
} -result {1 0}

test missing {a missing file fails} -body {
    lassign [run_script [file join $tmp no_such_file.txt]] code out
    list $code [regexp {no such file} $out]
} -result {1 1}

test empty {an empty file fails} -body {
    set p [file join $tmp empty.txt]
    close [open $p w]
    lassign [run_script $p] code out
    list $code [regexp {no data} $out]
} -result {1 1}

test header-only {a file of names only fails} -body {
    set p [file join $tmp header.txt]
    set fh [open $p w]; puts $fh "cm_v f_hz cell mode re_y_s im_y_s"; close $fh
    lassign [run_script $p] code out
    list $code [regexp {no data} $out]
} -result {1 1}

test garbled {a line of five fields fails} -body {
    lassign [run_script [file join $cases capbank_garbled.txt]] code out
    list $code [regexp {5 fields} $out]
} -result {1 1}

test nan {a nan admittance fails} -body {
    set p [file join $tmp nan.txt]
    set fh [open $p w]
    puts $fh "0.9 63e3 1 0 1e-12 5e-6"
    puts $fh "0.9 63e3 1 1 1e-9 nan"
    close $fh
    lassign [run_script $p] code out
    list $code [regexp {not numeric} $out]
} -result {1 1}

test cell3 {a cell other than 1 or 2 fails} -body {
    set p [file join $tmp cell3.txt]
    set fh [open $p w]
    puts $fh "0.9 63e3 3 1 1e-9 1e-5"
    close $fh
    lassign [run_script $p] code out
    list $code [regexp {cell 3} $out]
} -result {1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
