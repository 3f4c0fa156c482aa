# Tests of the SNDR measure (benches/sndr.tcl) and of the model bench's own measures
# (benches/model.tcl: the cubic fit, the tone's third-order term and its memory, the excess
# phase, the noise integral, the comparator thresholds, the Rz fit and the worst fu error).
# Run: tclsh tests/sndr.test   (exits non-zero on a failure)
#
# Synthetic records (written to a temporary folder), N = 4096 samples, osr 8 (band: bins 3 to
# 256), Hann window:
#   known: a 0.5 tone at bin 79 and a 0.5e-3 tone at bin 237 (in band): SNDR 60.000 dB,
#     sig_dbfs -6.021 dB; a 0.3 tone at bin 300 and a 0.2 DC offset ride along and must not
#     count (out of band, DC bins). A band twice as wide counts bin 300 (SNDR 4.4 dB), one
#     half as wide loses bin 237 (only rounding left: far above 60 dB); the tone read at bin
#     158 or 40 fails the answer; an inverted ratio would read -60.
#   the same record inverted in sign: the same answer.
#   a -80 dB tone in band: 80.000 dB.
#   hd3: the known record's bin 237 is bin 79's third harmonic (-60 dBc); a tone at twice the
#     bin is not counted, a bin read at half loses it, the inverted record gives the same, a
#     third harmonic above N/2 fails.
# Comparator ramps as model_quant prints them (thresholds between edges, a swapped flip fails),
# the cubic fit, the tone's third-order term in phase and in quadrature (both signs of each, a
# delay, a current of the wrong sign), the memory term's fit (two tones in both orders, three),
# the all-pass fit of an integrator's excess phase, the worst of a sweep of tones (worst first,
# in the middle, last, in both orders), the noise integral (flat and 1/f), the Rz fit and the
# worst fu error (worst first and last) are checked on closed forms.
# Cases in tests/cases: sndr_garbled.txt (1024 lines, line 300 reads 0.5x), sndr_short.txt
# (1000 lines: not a power of two); a missing file. Each must fail, also through the
# script's exit status.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches sndr.tcl]
source [file join $root benches model.tcl]

set tmp [file join [temporaryDirectory] sndr_cases_[pid]]
file mkdir $tmp

# Writes N samples: sgn (a0 sin(2 pi k0 n/N + 0.3) + sum of {a k} tones + dc).
proc record {name k0 a0 tones {dc 0.0} {sgn 1} {n 4096}} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    set pi [expr {acos(-1.0)}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$a0 * sin(2.0 * $pi * $k0 * $i / $n + 0.3) + $dc}]
        foreach {a k} $tones { set x [expr {$x + $a * sin(2.0 * $pi * $k * $i / $n + 1.1)}] }
        puts $fh [format %.12f [expr {$sgn * $x}]]
    }
    close $fh
    return $path
}
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

set known [record known.txt 79 0.5 {0.5e-3 237 0.3 300} 0.2]

test sndr-known {60 dB: a -60 dB tone in band, a large tone out of band, a DC offset} -body {
    lassign [sndr::measure [sndr::read_samples $known] 79 8] s sig nd
    list [near $s 60.0 0.5] [near $s 60.0 1e-3] [near $sig -6.0206 0.01]
} -result {1 1 1}

test sndr-band-twice {a band twice as wide counts bin 300: 4.4 dB, far from 60} -body {
    lassign [sndr::measure [sndr::read_samples $known] 79 4] s
    near $s [expr {20 * log10(0.5 / 0.3)}] 0.01
} -result 1

test sndr-band-half {a band half as wide loses bin 237: only rounding is left, far above 60 dB} -body {
    lassign [sndr::measure [sndr::read_samples $known] 79 16] s
    expr {$s > 120.0}
} -result 1

test sndr-bin-twice {the tone read at twice its bin: the answer is lost} -body {
    lassign [sndr::measure [sndr::read_samples $known] 158 8] s
    expr {$s < 0.0}
} -result 1

test sndr-bin-half {the tone read at half its bin: the answer is lost} -body {
    lassign [sndr::measure [sndr::read_samples $known] 40 8] s
    expr {$s < 0.0}
} -result 1

test sndr-sign {the record inverted: the same 60 dB (a power ratio), not -60} -body {
    set p [record inverted.txt 79 0.5 {0.5e-3 237 0.3 300} 0.2 -1]
    lassign [sndr::measure [sndr::read_samples $p] 79 8] s
    near $s 60.0 1e-3
} -result 1

test sndr-80 {a -80 dB tone in band: 80 dB} -body {
    set p [record m80.txt 79 0.5 {0.5e-4 150}]
    lassign [sndr::measure [sndr::read_samples $p] 79 8] s
    near $s 80.0 1e-3
} -result 1

test sndr-bin-edge {a tone bin outside the band fails} -body {
    sndr::measure [sndr::read_samples $known] 300 8
} -returnCodes error -match glob -result {*not inside the band*}

test sndr-missing {a missing file fails} -body {
    sndr::read_samples [file join $tmp none.txt]
} -returnCodes error -match glob -result {*no such file*}

test sndr-garbled {a garbled line fails} -body {
    sndr::read_samples [file join $cases sndr_garbled.txt]
} -returnCodes error -match glob -result {*line 300*not one number*}

test sndr-short {a record that is not a power of two fails} -body {
    sndr::read_samples [file join $cases sndr_short.txt]
} -returnCodes error -match glob -result {*1000 samples*}

test sndr-script-exit {the script exits 1 on a garbled file and prints no sndr_db} -body {
    set rc [catch {exec tclsh [file join $root benches sndr.tcl] [file join $cases sndr_garbled.txt] -bin 79 -osr 8} out]
    list $rc [string match *sndr_db* $out]
} -result {1 0}

test sndr-script-known {the script prints the known answer} -body {
    set out [exec tclsh [file join $root benches sndr.tcl] $known -bin 79 -osr 8]
    regexp {sndr_db = (\S+)} $out -> s
    near $s 60.0 1e-3
} -result 1

test hd3-known {the known record's bin 237 is the third harmonic of bin 79: -60 dBc} -body {
    near [sndr::hd3 [sndr::read_samples $known] 79] -60.0 1e-3
} -result 1

test hd3-second-not-third {a 1e-3 tone at twice the bin (158) is not the third harmonic: far below -60 dBc} -body {
    set p [record second.txt 79 0.5 {0.5e-3 158}]
    expr {[sndr::hd3 [sndr::read_samples $p] 79] < -100.0}
} -result 1

test hd3-bin-half {read at bin 40 (its third at 120): the answer is lost} -body {
    expr {abs([sndr::hd3 [sndr::read_samples $known] 40] + 60.0) > 10.0}
} -result 1

test hd3-sign {the record inverted in sign: the same -60 dBc} -body {
    near [sndr::hd3 [sndr::read_samples [file join $tmp inverted.txt]] 79] -60.0 1e-3
} -result 1

test hd3-above-nyquist {a third harmonic above N/2 fails} -body {
    sndr::hd3 [sndr::read_samples $known] 700
} -returnCodes error -match glob -result {*above N/2*}

test hd3-script-known {the script prints the known third harmonic} -body {
    set out [exec tclsh [file join $root benches sndr.tcl] $known -bin 79 -osr 8]
    regexp {hd3_dbc = (\S+)} $out -> h
    near $h -60.0 1e-3
} -result 1

# ---- the model bench's measures ---------------------------------------------------------------

test fit-odd {i = 2e-5 v - 4e-7 v^3 + 1e-6 v^2 (even part dropped): g1, g3 exact} -body {
    set pts {}
    foreach k {1 2 3 4 5 6} {
        foreach s {1 -1} {
            set v [expr {$s * 0.2121 * $k / 6}]
            lappend pts [list $v [expr {2e-5 * $v - 4e-7 * $v ** 3 + 1e-6 * $v ** 2}]]
        }
    }
    lassign [model::fit_odd $pts] g1 g3
    list [near $g1 2e-5 1e-15] [near $g3 -4e-7 1e-13]
} -result {1 1}

test fit-odd-unpaired {a level with no negative counterpart fails} -body {
    model::fit_odd {{0.1 1e-6} {0.2 2e-6} {-0.1 -1e-6}}
} -returnCodes error -match glob -result {*no negative counterpart*}

test hd3-of-cubic {HD3 of 2e-5 v - 4e-7 v^3 at 0.2121 V: 20 log10(g3 a^2/4 / (g1 + 3 g3 a^2/4))} -body {
    set a 0.2121
    set want [expr {20 * log10(4e-7 * $a ** 2 / 4 / (2e-5 - 0.75 * 4e-7 * $a ** 2))}]
    near [model::hd3_dbc 2e-5 -4e-7 $a] $want 1e-9
} -result 1

# A current trace on a 12 kHz, 0.2121 V sine started at t0 = 5 us, three periods after it, 50 ns
# apart: g1 v (delayed by delay) plus a third-order term with the response G3 = g3r + j g3i at
# 36 kHz on v^3: -(a^3/4) |G3| sin(3 phi + arg G3), and its share in the fundamental
# (3/4) a^3 g3r sin(phi).
proc g3_trace {g1 g3r g3i {delay 0.0}} {
    set t {}; set i {}
    set a 0.2121
    set w [expr {2.0 * acos(-1.0) * 12e3}]
    set t0 5e-6
    for {set k 0} {$k <= 5200} {incr k} {
        set x [expr {$k * 50e-9}]
        set ph [expr {$w * ($x - $t0)}]
        set v [expr {$a * sin($w * ($x - $t0 - $delay))}]
        lappend t $x
        lappend i [expr {$g1 * $v + 0.75 * $a ** 3 * $g3r * sin($ph)
                         - $a ** 3 / 4.0 * hypot($g3r, $g3i) * sin(3.0 * $ph + atan2($g3i, $g3r))}]
    }
    list $t $i
}

test tone-g3 {the tone's third-order term, in phase and in quadrature, both signs of each} -body {
    set res {}
    foreach {gr gi} {-4e-7 0 4e-7 0 -1e-7 3e-7 2e-7 -3e-7} {
        lassign [g3_trace 2e-5 $gr $gi] t i
        lassign [model::g3_of_tone $t $i 12e3 0.2121 5e-6] g1 g3r g3i h ph
        lappend res [expr {[near $g1 2e-5 2e-9] && [near $g3r $gr 4e-10] && [near $g3i $gi 4e-10]}]
    }
    lassign [g3_trace 2e-5 -4e-7 0] t i
    lassign [model::g3_of_tone $t $i 12e3 0.2121 5e-6] g1 g3r g3i h
    lappend res [near $h [model::hd3_dbc 2e-5 -4e-7 0.2121] 0.01]
} -result {1 1 1 1 1}

test tone-g3-memoryless {a memoryless cubic i = g1 v + g3 v^3: G3 = g3, no quadrature} -body {
    set t {}; set i {}
    set w [expr {2.0 * acos(-1.0) * 12e3}]
    for {set k 0} {$k <= 5200} {incr k} {
        set x [expr {$k * 50e-9}]
        set v [expr {0.2121 * sin($w * ($x - 5e-6))}]
        lappend t $x; lappend i [expr {2e-5 * $v - 4e-7 * $v ** 3}]
    }
    lassign [model::g3_of_tone $t $i 12e3 0.2121 5e-6] g1 g3r g3i h ph
    list [near $g1 2e-5 2e-9] [near $g3r -4e-7 4e-10] [near $g3i 0.0 4e-10] [near $ph 0.0 1e-3]
} -result {1 1 1 1}

test tone-g3-delay {a 100 ns delay of the fundamental reads as its phase, -0.432 deg at 12 kHz} -body {
    lassign [g3_trace 2e-5 -4e-7 0 100e-9] t i
    lassign [model::g3_of_tone $t $i 12e3 0.2121 5e-6] g1 g3r g3i h ph
    near $ph [expr {-360.0 * 12e3 * 100e-9}] 0.01
} -result 1

test tone-g3-inverted {a current of the wrong sign (the fundamental at 180 deg) fails} -body {
    lassign [g3_trace -2e-5 -4e-7 0] t i
    model::g3_of_tone $t $i 12e3 0.2121 5e-6
} -returnCodes error -match glob -result {*off the input's*}

test tone-g3-short {a run of less than two periods after t0 fails} -body {
    lassign [g3_trace 2e-5 -4e-7 0] t i
    model::g3_of_tone [lrange $t 0 2000] [lrange $i 0 2000] 12e3 0.2121 5e-6
} -returnCodes error -match glob -result {*no whole period*}

test g3-fit-known {G3(s) = -4e-7 + (1e-12 s - 5e-18 s^2)/(1 + s tg)^2 (500 kHz) back from 9.3 and 37 kHz, and 13.6 kHz} -body {
    set pts {}
    foreach f {9257.8 37031.25} {
        lassign [model::g3_at -4e-7 1e-12 -5e-18 500e3 $f] gr gi
        lappend pts [list $f $gr $gi]
    }
    lassign [model::g3_fit $pts 500e3] g3 d1 d2
    # the same two points in the other order
    lassign [model::g3_fit [lreverse $pts] 500e3] g3b d1b d2b
    # three points (13.6 kHz added), the middle one first
    lassign [model::g3_at -4e-7 1e-12 -5e-18 500e3 13593.75] gr gi
    lassign [model::g3_fit [linsert $pts 0 [list 13593.75 $gr $gi]] 500e3] g3c d1c d2c
    list [near $g3 -4e-7 1e-12] [near $d1 1e-12 1e-17] [near $d2 -5e-18 1e-22] \
         [near $g3b -4e-7 1e-12] [near $d1b 1e-12 1e-17] [near $d2b -5e-18 1e-22] \
         [near $g3c -4e-7 1e-12] [near $d1c 1e-12 1e-17] [near $d2c -5e-18 1e-22]
} -result {1 1 1 1 1 1 1 1 1}

test g3-at-closed-form {G3 at 37 kHz of a pure first-derivative term: j w d1 / (1 + j w tg)^2} -body {
    set w [expr {2.0 * acos(-1.0) * 37e3}]
    set x [expr {37e3 / 500e3}]
    lassign [model::g3_at 0.0 1e-12 0.0 500e3 37e3] gr gi
    # j w d1 (1 - x^2 - 2 j x) / ((1 - x^2)^2 + 4 x^2)
    set dd [expr {(1 - $x ** 2) ** 2 + 4 * $x ** 2}]
    list [near $gr [expr {2 * $x * $w * 1e-12 / $dd}] 1e-15] [near $gi [expr {(1 - $x ** 2) * $w * 1e-12 / $dd}] 1e-15]
} -result {1 1}

test g3-fit-one-tone {one tone is not enough for the memory term} -body {
    model::g3_fit {{9257.8 -4e-7 1e-8}} 500e3
} -returnCodes error -match glob -result {*at least two*}

test g3-hd3 {HD3 of G3 = 3e-7 + 4e-7 j on gm 2e-5 at 0.2121 V: |G3| a^2/4 over gm + 3/4 g3_re a^2} -body {
    set a 0.2121
    set want [expr {20 * log10(5e-7 * $a ** 2 / 4 / (2e-5 + 0.75 * 3e-7 * $a ** 2))}]
    near [model::hd3_of_g3 2e-5 3e-7 4e-7 $a] $want 1e-9
} -result 1

# An ac sweep of gm / (g + j w C) times the all-pass (1 - s td/2)/(1 + s td/2), 5 kHz to 5 MHz at
# 50 points a decade, in the columns of model_fu's fu.txt (h1 and h2 the same).
proc ap_rows {td {g 0.0}} {
    set rows {}
    set pi [expr {acos(-1.0)}]
    for {set k 0} {$k <= 150} {incr k} {
        set f [expr {5e3 * pow(10.0, $k / 50.0)}]
        set w [expr {2 * $pi * $f}]
        # gm / (g + j w C), gm 20 uS, C 12.4 pF
        set dr $g; set di [expr {$w * 12.4e-12}]
        set dd [expr {$dr * $dr + $di * $di}]
        set hr [expr {20e-6 * $dr / $dd}]; set hi [expr {-20e-6 * $di / $dd}]
        set ph [expr {-2.0 * atan($w * $td / 2.0)}]
        set ar [expr {$hr * cos($ph) - $hi * sin($ph)}]; set ai [expr {$hr * sin($ph) + $hi * cos($ph)}]
        lappend rows [list $f $ar $ai $ar $ai]
    }
    return $rows
}

test allpass-known {an integrator with a 30 ns all-pass: its phase at 1.28 and 2.56 MHz, td back} -body {
    set rows [ap_rows 30e-9]
    set pts {}
    foreach f {1.28e6 2.56e6} {
        lassign [model::response_at $rows 1 $f] mag ph
        lappend pts [list $f [expr {$ph + 90.0}]]
    }
    lassign [model::allpass_fit $pts] td err
    list [near [lindex $pts 0 1] [expr {-2 * atan(acos(-1.0) * 1.28e6 * 30e-9) * 180 / acos(-1.0)}] 0.02] \
         [near $td 30e-9 0.1e-9] [expr {$err < 0.02}]
} -result {1 1 1}

test allpass-order {the fit is the same with the points in the other order; a lead gives 0} -body {
    set pts {{1.28e6 -14.4} {2.56e6 -29.1}}
    lassign [model::allpass_fit $pts] a
    lassign [model::allpass_fit [lreverse $pts]] b
    lassign [model::allpass_fit {{1.28e6 2.0} {2.56e6 4.0}}] c
    list [near $a $b 1e-15] [expr {$a > 30e-9 && $a < 33e-9}] $c
} -result {1 1 0.0}

test allpass-beyond {a lag of 180 deg or more fails} -body {
    model::allpass_fit {{1.28e6 -14.4} {2.56e6 -185.0}}
} -returnCodes error -match glob -result {*beyond an all-pass*}

test response-outside {a frequency outside the sweep fails} -body {
    model::response_at [ap_rows 30e-9] 1 6e6
} -returnCodes error -match glob -result {*outside the sweep*}

test worst-tone {the worst tone of five, first, in the middle or last, in either order} -body {
    set sweep {{13 63.7} {29 64.2} {47 65.3} {61 66.7} {79 69.7}}
    list [sndr::worst $sweep] [sndr::worst [lreverse $sweep]] \
         [sndr::worst {{13 66.0} {29 64.2} {47 63.1} {61 66.7} {79 69.7}}] \
         [sndr::worst {{79 69.7} {61 66.7} {47 65.3} {29 64.2} {13 70.1}}]
} -result {{13 63.7} {13 63.7} {47 63.1} {29 64.2}}

test worst-tone-bad {no tone, a bin twice or a garbled SNDR fails} -body {
    list [catch {sndr::worst {}}] [catch {sndr::worst {{13 63.7} {13 64.0}}}] \
         [catch {sndr::worst {{13 63.7} {29 nan}}}] [catch {sndr::worst {{13 6x.7}}}]
} -result {1 1 1 1}

test integrate-flat-and-flicker {a flat 1e-14 V^2/Hz and a 1e-10/f density over 100 Hz .. 40 kHz} -body {
    set f {}; set sw {}; set sf {}
    foreach e {0 0.5 1 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6} {
        set x [expr {pow(10.0, $e)}]
        lappend f $x; lappend sw 1e-14; lappend sf [expr {1e-10 / $x}]
    }
    list [near [model::integrate $f $sw 100 40e3] [expr {1e-14 * 39900}] 1e-20] \
        [near [model::integrate $f $sf 100 40e3] [expr {1e-10 * log(400.0)}] 1e-18]
} -result {1 1}

test integrate-outside {a band outside the sweep fails} -body {
    model::integrate {10 100 1000} {1 1 1} 1 100
} -returnCodes error -match glob -result {*not inside the sweep*}

test thresholds {ramps: q up at edge 13 (0.1 -> 0.2 mV), down at edge 31 (-0.2 -> -0.3 mV)} -body {
    set vid {}; set q {}
    for {set k 0} {$k < 40} {incr k} {
        if {$k < 6} { set v -0.6 } elseif {$k < 18} { set v [expr {-0.6 + 0.1 * ($k - 5)}] } elseif {$k < 23} { set v 0.6 } elseif {$k < 35} { set v [expr {0.6 - 0.1 * ($k - 22)}] } else { set v -0.6 }
        lappend vid $v
        lappend q [expr {($k >= 13 && $k < 31) ? 1.8 : 0.0}]
    }
    lassign [model::thresholds $vid $q 0.9] up dn
    list [near $up 0.15e-3 1e-9] [near $dn -0.25e-3 1e-9]
} -result {1 1}

test thresholds-swapped {q falling on the up ramp (a swapped sign) fails} -body {
    set vid {}; set q {}
    for {set k 0} {$k < 40} {incr k} {
        lappend vid [expr {0.01 * $k}]
        lappend q [expr {($k >= 13 && $k < 31) ? 0.0 : 1.8}]
    }
    model::thresholds $vid $q 0.9
} -returnCodes error -match glob -result {*wrong way*}

test thresholds-no-flip {a comparator that never flips fails} -body {
    set vid {}; set q {}
    for {set k 0} {$k < 40} {incr k} { lappend vid 0.0; lappend q 0.0 }
    model::thresholds $vid $q 0.9
} -returnCodes error -match glob -result {*did not flip*}

test rz-fit {Rz(T) = 50k (1 + 5e-4 d + 1.2e-6 d^2) through three temperatures} -body {
    set r {}
    foreach d {-67.0 0.0 78.0} { lappend r [expr {50e3 * (1 + 5e-4 * $d + 1.2e-6 * $d * $d)}] }
    lassign [model::rz_fit {*}$r] r27 a b
    list [near $r27 50e3 1e-6] [near $a 5e-4 1e-12] [near $b 1.2e-6 1e-14]
} -result {1 1 1}

test fu-err-worst {the worst fu error, the worst pair first or last} -body {
    list [format %.4f [model::fu_err_pct {{103 100} {99 100} {250 250}}]] \
        [format %.4f [model::fu_err_pct {{250 250} {99 100} {103 100}}]] \
        [format %.4f [model::fu_err_pct {{97 100} {101 100}}]]
} -result {3.0000 3.0000 3.0000}

test fu-err-bad {a fu that is not positive fails} -body {
    model::fu_err_pct {{100 100} {0 100}}
} -returnCodes error -match glob -result {*not two positive*}

file delete -force $tmp
cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
