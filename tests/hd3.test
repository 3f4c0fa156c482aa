# Tests of benches/hd3.tcl (third harmonic and output common mode of gm_hd3).
# Run: tclsh tests/hd3.test   (exits non-zero on any failure)
# Synthetic traces (written to a temporary folder): a 12 kHz tone of 3.7 uA with a third
# harmonic at a known level, three periods on a 100 ns grid, output CM at vcm + an offset:
#   hd3 -60 and -80 dBc, answer within 0.5 dB (a factor of 2, 6 dB, is caught);
#   the same tone sign-inverted gives the same answer; a third harmonic out of phase too;
#   a second harmonic and DC do not leak into the answer;
#   CM 10 mV off vcm passes, CM 30 mV off fails (exit 1, no hd3_dbc printed: DR-9);
#   a missing file, an empty file, a garbled line (tests/cases/hd3_garbled.txt) and a run
#   shorter than two periods fail.
# The tone (gm_hd3's condition ftone_khz, written to hd3_tone.txt beside the trace): 3 kHz and
# 0.5 kHz traces read from their tone files (-70 dBc within 0.5 dB, -64 not read as -70); a
# 3 kHz trace judged at 12 kHz, and a 12 kHz trace judged at 3 kHz, fail (not a tone there);
# a missing, garbled or zero tone file fails.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches hd3.tcl]
set cases [file join $here cases]
source $script

set tmp [file join [temporaryDirectory] hd3_cases_[pid]]
file mkdir $tmp

# Writes a trace: i(t) = sgn*(a1 sin(wt) + a1*10^(h3/20) sin(3wt + ph3) + a2 sin(2wt) + dc),
# cm = 0.9 + cmoff; nper periods on a dt grid. Returns the path.
proc synth {name h3 {sgn 1} {ph3 0.3} {cmoff 0.0} {nper 3} {a2 0.0} {dc 0.0}} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts $fh "time i(vsh) cm"
    set f0 12e3; set a1 3.7e-6; set dt 1e-7
    set w [expr {2.0 * acos(-1.0) * $f0}]
    set n [expr {int(round($nper / $f0 / $dt))}]
    set a3 [expr {$a1 * pow(10.0, $h3 / 20.0)}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * $dt}]
        set i [expr {$sgn * ($a1 * sin($w * $t) + $a3 * sin(3.0 * $w * $t + $ph3)
                             + $a2 * sin(2.0 * $w * $t) + $dc)}]
        set cm [expr {0.9 + $cmoff + 1e-4 * sin($w * $t)}]
        puts $fh [format "%.10e %.10e %.10e" $t $i $cm]
    }
    close $fh
    return $path
}
# The 12 kHz traces above sit beside a tone file of 12 kHz, as gm_hd3 writes it.
proc tone_file {dir text} {
    set fh [open [file join $dir hd3_tone.txt] w]; puts $fh $text; close $fh
}
tone_file $tmp "ftone_hz 12000"
# A trace at f0 Hz in its own folder DIR (with a tone file TONE unless empty):
# i = a1 sin(wt) + a1 10^(h3/20) sin(3wt + 0.7), nper periods of 2000 points.
proc synth_f {dir f0 h3 tone {nper 3}} {
    file mkdir $dir
    if {$tone ne ""} { tone_file $dir $tone }
    set path [file join $dir hd3.txt]
    set fh [open $path w]
    puts $fh "time i(vsh) cm"
    set a1 3.7e-6; set w [expr {2.0 * acos(-1.0) * $f0}]
    set a3 [expr {$a1 * pow(10.0, $h3 / 20.0)}]
    set n [expr {2000 * $nper}]; set dt [expr {double($nper) / $f0 / $n}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * $dt}]
        set i [expr {$a1 * sin($w * $t) + $a3 * sin(3.0 * $w * $t + 0.7)}]
        puts $fh [format "%.10e %.10e %.10e" $t $i 0.9]
    }
    close $fh
    return $path
}
proc run_file {path} {
    lassign [hd3::read_trace $path] t i cm
    return [hd3::measure $t $i $cm 12e3 0.9]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
# Runs the script as signoff does; returns {exit-code stdout}.
proc run_script {path} {
    set code [catch {exec tclsh $::script $path 2>@1} out]
    return [list $code $out]
}

test hd3-60 {a -60 dBc third harmonic reads -60 within 0.5 dB} -body {
    lassign [run_file [synth h60.txt -60]] h c
    near $h -60 0.5
} -result 1

test hd3-80 {a -80 dBc third harmonic reads -80 within 0.5 dB} -body {
    lassign [run_file [synth h80.txt -80]] h c
    near $h -80 0.5
} -result 1

test hd3-factor2 {-54 dBc (twice -60 dBc's amplitude) is not read as -60} -body {
    lassign [run_file [synth h54.txt -54]] h c
    list [near $h -54 0.5] [near $h -60 0.5]
} -result {1 0}

test hd3-inverted {the sign-inverted tone gives the same answer} -body {
    lassign [run_file [synth hi.txt -70 -1]] h1 c1
    lassign [run_file [synth hp.txt -70 1]] h2 c2
    list [near $h1 $h2 0.01] [near $h1 -70 0.5]
} -result {1 1}

test hd3-phase {a third harmonic in any phase reads the same} -body {
    lassign [run_file [synth ph.txt -70 1 2.1]] h c
    near $h -70 0.5
} -result 1

test hd3-h2dc {a -40 dBc second harmonic and a DC current do not leak into hd3} -body {
    lassign [run_file [synth h2.txt -80 1 0.3 0.0 3 3.7e-8 1e-6]] h c
    near $h -80 0.5
} -result 1

test cm-10mv {CM 10 mV off vcm passes and prints both figures} -body {
    lassign [run_script [synth cm10.txt -70 1 0.3 0.010]] code out
    list $code [regexp {cm_off_mv = 10\.[01]} $out] [regexp {hd3_dbc = -(69|70)\.\d+} $out]
} -result {0 1 1}

test cm-30mv {CM 30 mV off vcm fails and prints no hd3_dbc (DR-9)} -body {
    lassign [run_script [synth cm30.txt -70 1 0.3 0.030]] code out
    list $code [regexp {hd3_dbc} $out] [regexp {common mode} $out]
} -result {1 0 1}

test cm-30mv-low {CM 30 mV below vcm fails too} -body {
    lassign [run_script [synth cm30l.txt -70 1 0.3 -0.030]] code out
    list $code [regexp {hd3_dbc} $out]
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
    set fh [open $p w]; puts $fh "time i(vsh) cm"; close $fh
    lassign [run_script $p] code out
    list $code [regexp {no data} $out]
} -result {1 1}

test garbled {a line of four fields fails} -body {
    lassign [run_script [file join $cases hd3_garbled.txt]] code out
    list $code [regexp {4 fields} $out]
} -result {1 1}

test nan {a nan in the current fails} -body {
    set p [file join $tmp nan.txt]
    set fh [open $p w]
    puts $fh "0.0 1e-6 0.9"; puts $fh "1e-7 nan 0.9"; puts $fh "2e-7 1e-6 0.9"
    close $fh
    lassign [run_script $p] code out
    list $code [regexp {not numeric} $out]
} -result {1 1}

test short {a run with no whole period after the first fails} -body {
    lassign [run_script [synth short.txt -70 1 0.3 0.0 1.5]] code out
    list $code [regexp {no whole tone period} $out]
} -result {1 1}

test tone-3k {a 3 kHz trace is judged at the tone of its tone file} -body {
    lassign [run_script [synth_f [file join $tmp t3k] 3000 -70 "ftone_hz 3000"]] code out
    list $code [regexp {hd3_dbc = -(69\.[5-9]|70\.[0-4])\d*} $out]
} -result {0 1}

test tone-0k5 {a 0.5 kHz trace at -64 dBc is not read as -70} -body {
    lassign [run_script [synth_f [file join $tmp t0k5] 500 -64 "ftone_hz 500"]] code out
    list $code [regexp {hd3_dbc = -(63\.[5-9]|64\.[0-4])\d*} $out] [regexp {hd3_dbc = -(69|70)\.} $out]
} -result {0 1 0}

test tone-wrong-12k {a 3 kHz trace judged at 12 kHz fails (not a tone there)} -body {
    lassign [run_script [synth_f [file join $tmp tw12] 3000 -70 "ftone_hz 12000"]] code out
    list $code [regexp {hd3_dbc} $out] [regexp {not a tone} $out]
} -result {1 0 1}

test tone-wrong-3k {a 12 kHz trace (15 periods) judged at 3 kHz fails too} -body {
    lassign [run_script [synth_f [file join $tmp tw3] 12000 -70 "ftone_hz 3000" 15]] code out
    list $code [regexp {hd3_dbc} $out] [regexp {not a tone} $out]
} -result {1 0 1}

test tone-f-option {-f overrides the tone file} -body {
    set p [synth_f [file join $tmp tf] 3000 -70 "ftone_hz 12000"]
    set code [catch {exec tclsh $::script $p -f 3000 2>@1} out]
    list $code [regexp {hd3_dbc = -(69|70)\.} $out]
} -result {0 1}

test tone-missing {a trace without its tone file fails} -body {
    lassign [run_script [synth_f [file join $tmp tm] 12000 -70 ""]] code out
    list $code [regexp {hd3_dbc} $out] [regexp {hd3_tone.txt} $out]
} -result {1 0 1}

test tone-garbled {a garbled tone file fails} -body {
    lassign [run_script [synth_f [file join $tmp tg] 12000 -70 "ftone_hz 12k0"]] code out
    list $code [regexp {hd3_dbc} $out] [regexp {ftone_hz NUMBER} $out]
} -result {1 0 1}

test tone-zero {a zero tone fails} -body {
    lassign [run_script [synth_f [file join $tmp tz] 12000 -70 "ftone_hz 0"]] code out
    list $code [regexp {hd3_dbc} $out]
} -result {1 0}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
