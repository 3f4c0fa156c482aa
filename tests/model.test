# Tests of the real-number model (model/modulator.sv with model/model_tb.sv), built with
# Verilator into a temporary folder.
# Run: tclsh tests/model.test   (exits non-zero on a failure; needs verilator)
#
# tests/cases/model_params_design.txt holds the loop equations' design values (model/
# loop_seed.sv): no circuit term. Against them:
#   the model's own fu: fu1 = Gm1/(2 pi C1), fu2 = Gm2/(2 pi C2) in both modes (1e-6);
#     with g1_out = Gm1/2: fu1 = sqrt(Gm1^2 - g1_out^2)/(2 pi C1) (a finite output resistance
#     enters the model's fu; ignoring it reads 15 % high); with C1 of the slow bank set to
#     twice its value: fu1 slow halves (the mode picks the bank);
#   the -3 dBFS tone (2^15 clocks, bin 79): SQNR 71 to 75 dB in both modes (the loop
#     equations gave 73.1 dB, model/runs/loop_seed.txt, over 2^14 clocks), the same in both
#     modes within 0.5 dB (the same loop in clock units), the signal -3.0 dBFS within 0.2 dB;
#     without Idac2 (the direct path) the loop is the one DR-1 rejects: below 60 dB;
#     the swing counter: 0 warnings with the design limits, more than 1000 half clocks with
#     integrator 1's limit at 0.1 V;
#   thermal noise of 1e-12 V^2/Hz at the input (1 uV/sqrt(Hz): 100 uV rms in the 10 kHz band,
#     -73.5 dBFS against a full-scale tone's 0.045 V^2): the in-band noise of the slow mode
#     rises to within 1.5 dB of that (quantization noise adds about -76 dBFS); the same seed
#     twice gives the same bits, another seed other bits;
#   the excess phase: integrator 1's all-pass (td1 = 1 us) delays the tone in the bitstream by
#     -2 atan(pi f td1) = -4.44 deg at 12.34 kHz (the loop is untouched: it sits on the input
#     path only); with td1, td2 of 40 ns the fu are unchanged (unit magnitude); integrator 2's
#     (60 ns) is in the loop and moves the SQNR;
#   the memory term: HD3 of the fast tone about -40 dBc from g3 alone, the same from the
#     quadrature term d1 alone, +3 dB from both (-37.4 dBc), cancelled by d2 = g3 / w3^2 (below
#     -50 dBc), doubled by its negative (+6 dB); each within 0.25 dB of the closed form;
#   +noise=0: the in-band noise of a noisy parameter set falls to the noiseless one's;
#   a parameter file with a line missing (model_params_missing.txt), a garbled value
#     (model_params_garbled.txt), an unknown name or a name twice, or no file: the model stops
#     with a non-zero status and says why.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches sndr.tcl]
source [file join $root benches model.tcl]

set tmp [file join [temporaryDirectory] model_test_[pid]]
file mkdir $tmp
# the model's runs work in the temporary folder
cd $tmp
set obj [file join $tmp obj]
if {[catch {exec verilator --binary -O2 --sched-zero-delay --build-jobs 1 --top-module model_tb -Mdir $obj \
                -o Vmodel_tb [file join $root model modulator.sv] [file join $root model model_tb.sv] 2>@1} msg]} {
    puts stderr "model.test: Verilator failed: $msg"
    exit 1
}
set exe [file join $obj Vmodel_tb]
set design [file join $cases model_params_design.txt]
set pi [expr {acos(-1.0)}]

proc near_rel {x y tol} { expr {abs($x / $y - 1.0) <= $tol} }
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

# A copy of the design file with the given {name value} pairs replaced.
proc params_with {name changes} {
    set fh [open $::design r]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text "\n"] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 2 && [dict exists $changes [lindex $w 0]]} {
            set line "[lindex $w 0] [dict get $changes [lindex $w 0]]"
        }
        lappend out $line
    }
    set path [file join $::tmp $name]
    set fh [open $path w]; puts $fh [join $out "\n"]; close $fh
    return $path
}

# Runs the model; returns its output (errors if its status is not 0).
proc run {args} { exec $::exe {*}$args 2>@1 }

# {sndr sig nd} of a tone run.
proc tone {params mode {extra {}}} {
    set bits [file join $::tmp bits_[incr ::nrun].txt]
    run +params=$params +mode=$mode +out=$bits {*}$extra
    sndr::measure [sndr::read_samples $bits] 79 64
}

proc fu_of {out name} {
    if {![regexp "$name = (\\S+)" $out -> v]} { error "no $name in: $out" }
    return $v
}

test model-fu-design {the model's fu: Gm/(2 pi C) for both integrators and modes} -body {
    set out [run +params=$design +fu]
    list [near_rel [fu_of $out model_fu1_fast_hz] [expr {20e-6 / (2 * $pi * 12.2e-12)}] 1e-6] \
         [near_rel [fu_of $out model_fu1_slow_hz] [expr {20e-6 / (2 * $pi * 48.8e-12)}] 1e-6] \
         [near_rel [fu_of $out model_fu2_fast_hz] [expr {10e-6 / (2 * $pi * 6.51e-12)}] 1e-6] \
         [near_rel [fu_of $out model_fu2_slow_hz] [expr {10e-6 / (2 * $pi * 26.04e-12)}] 1e-6]
} -result {1 1 1 1}

test model-fu-rout {a finite output resistance enters the model's fu} -body {
    set out [run +params=[params_with gout.txt {g1_out_s 10e-6}] +fu]
    near_rel [fu_of $out model_fu1_fast_hz] [expr {sqrt(20e-6 ** 2 - 10e-6 ** 2) / (2 * $pi * 12.2e-12)}] 1e-6
} -result 1

test model-fu-bank {the slow mode's C1 at twice its value halves fu1 slow only} -body {
    set out [run +params=[params_with c1x2.txt {c1_slow_f 97.6e-12}] +fu]
    list [near_rel [fu_of $out model_fu1_slow_hz] [expr {20e-6 / (2 * $pi * 97.6e-12)}] 1e-6] \
         [near_rel [fu_of $out model_fu1_fast_hz] [expr {20e-6 / (2 * $pi * 12.2e-12)}] 1e-6]
} -result {1 1}

test model-sqnr {the loop equations' -3 dBFS tone: 71 to 75 dB, equal in both modes} -body {
    lassign [tone $design fast] sf sigf
    lassign [tone $design slow] ss sigs
    list [expr {$sf > 71.0 && $sf < 75.0}] [near $sf $ss 0.5] [near $sigf -3.0 0.2] [near $sigs -3.0 0.2]
} -result {1 1 1 1}

test model-no-direct {without Idac2 (DR-1's uncompensated delay) the SQNR falls below 60 dB} -body {
    lassign [tone [params_with nodirect.txt {idac2_a 0}] fast] s
    expr {$s < 60.0}
} -result 1

test model-swing {the swing counter: none at the design limits, many at 0.1 V} -body {
    set bits [file join $tmp swing.txt]
    set a [run +params=$design +mode=fast +out=$bits]
    set b [run +params=[params_with swing.txt {v1_limit_v 0.1}] +mode=fast +out=$bits]
    regexp {model_swing_warnings = (\d+)} $a -> wa
    regexp {model_swing_warnings = (\d+)} $b -> wb
    list $wa [expr {$wb > 1000}] [string match *warning:* $b]
} -result {0 1 1}

test model-noise {1e-12 V^2/Hz at the input: the in-band noise near -73.5 dBFS (slow band)} -body {
    set p [params_with noise.txt {n1_th_slow_v2_hz 1e-12}]
    lassign [tone $p slow] s sig nd
    # expected: 1e-12 V^2/Hz x (10 kHz - 117 Hz) against 0.045 V^2, plus the quantization noise
    set want [expr {10 * log10(1e-12 * (10e3 - 3 * 1.28e6 / 32768) / 0.045)}]
    list [expr {$nd >= $want - 0.2}] [expr {$nd <= $want + 1.5}]
} -result {1 1}

test model-seed {the same seed gives the same bits, another seed other bits} -body {
    set p [params_with noise2.txt {n1_th_fast_v2_hz 1e-13}]
    foreach {name seed} {a 7 b 7 c 8} {
        run +params=$p +mode=fast +seed=$seed +nfft=4096 +out=[file join $tmp seed_$name.txt]
        set fh [open [file join $tmp seed_$name.txt]]; set rec($name) [read $fh]; close $fh
    }
    list [expr {$rec(a) eq $rec(b)}] [expr {$rec(a) eq $rec(c)}]
} -result {1 0}

# Phase (deg) of bin k of a Hann-windowed record x.
proc tone_phase {x k} {
    set n [llength $x]
    set pi [expr {acos(-1.0)}]
    set re 0.0; set im 0.0; set i 0
    foreach v $x {
        set wv [expr {$v * (0.5 - 0.5 * cos(2.0 * $pi * $i / $n))}]
        set re [expr {$re + $wv * cos(2.0 * $pi * $k * $i / $n)}]
        set im [expr {$im - $wv * sin(2.0 * $pi * $k * $i / $n)}]
        incr i
    }
    expr {atan2($im, $re) * 180.0 / $pi}
}

# HD3 (dBc) of a fast-mode -3 dBFS tone at bin 79 with the parameters p.
proc hd3_fast {p} {
    set bits [file join $::tmp bits_[incr ::nrun].txt]
    run +params=$p +mode=fast +out=$bits
    sndr::hd3 [sndr::read_samples $bits] 79
}

test model-excess-input {integrator 1's all-pass delays the tone: -2 atan(pi f td1), 1 us at 12.34 kHz} -body {
    set b0 [file join $tmp ph0.txt]
    set b1 [file join $tmp ph1.txt]
    run +params=$design +mode=fast +out=$b0
    run +params=[params_with td1.txt {int1_td_fast_s 1e-6}] +mode=fast +out=$b1
    set d [expr {[tone_phase [sndr::read_samples $b1] 79] - [tone_phase [sndr::read_samples $b0] 79]}]
    set want [expr {-2.0 * atan($pi * 79 * 5.12e6 / 32768 * 1e-6) * 180.0 / $pi}]
    list [near $d $want 0.1] [format %.2f $want]
} -result {1 -4.44}

test model-excess-fu {the all-pass has unit magnitude: fu unchanged with td1, td2 of 40 ns} -body {
    set out [run +params=[params_with tdfu.txt {int1_td_fast_s 40e-9 int2_td_fast_s 40e-9 int1_td_slow_s 40e-9 int2_td_slow_s 40e-9}] +fu]
    list [near_rel [fu_of $out model_fu1_fast_hz] [expr {20e-6 / (2 * $pi * 12.2e-12)}] 1e-6] \
         [near_rel [fu_of $out model_fu2_slow_hz] [expr {10e-6 / (2 * $pi * 26.04e-12)}] 1e-6]
} -result {1 1}

test model-excess-loop {integrator 2's all-pass is inside the loop: 60 ns (0.3 T) in the fast mode moves the SQNR} -body {
    lassign [tone $design fast] s0
    lassign [tone [params_with td2.txt {int2_td_fast_s 60e-9}] fast] s1
    expr {abs($s1 - $s0) > 1.0}
} -result 1

# The first Gm's third-order term at the fast tone's third harmonic (37.03 kHz): g3 = -1.78e-5
# A/V^3 alone gives |g3| a^2 / (4 gm1) = -40.0 dBc at a = 0.2121 V (the loop's own HD3, about
# -73 dBc, moves it by 0.2 dB at most); the same size as a pure quadrature d1 = |g3| / w3
# (w3 = 2 pi 37.03 kHz; less 0.05 dB of the 500 kHz band limit); both together in quadrature
# +3 dB; d2 = g3 / w3^2 cancels g3 down to the band limit's remainder (G3 = g3 - g3 / (1 + j w3
# tg)^2: -16.6 dB, -56.6 dBc), d2 = -g3 / w3^2 doubles it (+6 dB).
# HD3 (dBc) that the memory term G3(s) = g3 + (d1 s + d2 s^2)/(1 + s tg)^2 (500 kHz) gives on
# gm1 = 20 uS at the fast tone (a = 0.2121 V, 12.34 kHz): the third (a^3/4) |G3(j 3 w)| over the
# fundamental |gm1 a + (3/4) a^3 G3(j w)| (the term's own share in the fundamental).
proc hd3_want {g3 d1 d2} {
    set a 0.2121
    set f [expr {79 * 5.12e6 / 32768}]
    lassign [model::g3_at $g3 $d1 $d2 500e3 [expr {3 * $f}]] r3 i3
    lassign [model::g3_at $g3 $d1 $d2 500e3 $f] r1 i1
    expr {20 * log10(0.25 * $a ** 3 * hypot($r3, $i3) / hypot(20e-6 * $a + 0.75 * $a ** 3 * $r1, 0.75 * $a ** 3 * $i1))}
}

test model-memory {the memory term: in phase, in quadrature, both, cancelled and doubled} -body {
    set g3 -1.78e-5
    set w3 [expr {2 * $pi * 3 * 79 * 5.12e6 / 32768}]
    set d1 [expr {-$g3 / $w3}]
    set d2 [expr {$g3 / $w3 ** 2}]
    set h0 [hd3_fast [params_with m0.txt [list gm1_g3_a_v3 $g3]]]
    set hq [hd3_fast [params_with mq.txt [list gm1_g3d1_a_s_v3 $d1]]]
    set hb [hd3_fast [params_with mb.txt [list gm1_g3_a_v3 $g3 gm1_g3d1_a_s_v3 $d1]]]
    set hc [hd3_fast [params_with mc.txt [list gm1_g3_a_v3 $g3 gm1_g3d2_a_s2_v3 $d2]]]
    set hd [hd3_fast [params_with md.txt [list gm1_g3_a_v3 $g3 gm1_g3d2_a_s2_v3 [expr {-$d2}]]]]
    list [near $h0 [hd3_want $g3 0 0] 0.25] [near $hq [hd3_want 0 $d1 0] 0.25] [near $hb [hd3_want $g3 $d1 0] 0.25] \
         [expr {$hc < -50.0}] [near $hd [hd3_want $g3 0 [expr {-$d2}]] 0.25] [format %.1f [hd3_want $g3 $d1 0]]
} -result {1 1 1 1 1 -37.4}

test model-noise-off {+noise=0 takes the input noise out; +noise=2 stops the model} -body {
    set p [params_with noiseoff.txt {n1_th_slow_v2_hz 1e-12}]
    lassign [tone $p slow {+noise=0}] s sig nd
    lassign [tone $design slow] s0 sig0 nd0
    set rc [catch {exec $::exe +params=$p +noise=2 +fu 2>@1} out]
    list [near $nd $nd0 0.01] $rc [string match {*neither 0 nor 1*} $out]
} -result {1 1 1}

proc fails {params} {
    set rc [catch {exec $::exe +params=$params +fu 2>@1} out]
    list $rc $out
}

test model-params-missing {a missing line stops the model} -body {
    lassign [fails [file join $cases model_params_missing.txt]] rc out
    list [expr {$rc != 0}] [string match {*has no line for gr_s*} $out]
} -result {1 1}

test model-params-garbled {a garbled value stops the model} -body {
    lassign [fails [file join $cases model_params_garbled.txt]] rc out
    list [expr {$rc != 0}] [string match {*line 11 is not 'name value'*} $out]
} -result {1 1}

test model-params-unknown {an unknown name stops the model} -body {
    set p [file join $tmp unknown.txt]
    file copy -force $design $p
    set fh [open $p a]; puts $fh "gm3_s 1e-6"; close $fh
    lassign [fails $p] rc out
    list [expr {$rc != 0}] [string match {*unknown parameter gm3_s*} $out]
} -result {1 1}

test model-params-twice {a name given twice stops the model} -body {
    set p [file join $tmp twice.txt]
    file copy -force $design $p
    set fh [open $p a]; puts $fh "gr_s 1e-7"; close $fh
    lassign [fails $p] rc out
    list [expr {$rc != 0}] [string match {*gr_s given twice*} $out]
} -result {1 1}

test model-params-none {no parameter file stops the model} -body {
    lassign [fails [file join $tmp none.txt]] rc out
    list [expr {$rc != 0}] [string match {*cannot open*} $out]
} -result {1 1}

cd $root
file delete -force $tmp
cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
