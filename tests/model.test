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
#   a parameter file with a line missing (model_params_missing.txt), a garbled value
#     (model_params_garbled.txt), an unknown name or a name twice, or no file: the model stops
#     with a non-zero status and says why.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches sndr.tcl]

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
