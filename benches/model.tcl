# The model bench: block runs of the transistors at one corner, the model's parameters from
# them, and the real-number model (model/modulator.sv) in Verilator in both modes.
#
# Usage: tclsh benches/model.tcl      (the command of bench model in signoff/modulator.toml,
#                                      through `make -s model-bench`; signoff sets SIGNOFF_DIR,
#                                      SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER,
#                                      SIGNOFF_TEMP)
# Decks (benches/model_*.sp, one ngspice thread each, through benches/model_run.tcl):
#   model_gm     Gm, output conductance of both integrators; the first Gm's third-order term at
#                three tones (each mode's bin 79, the fast mode's bin 29), in phase and in
#                quadrature against the input (closed tuning loop, fast mode)
#   model_fu     transistor fu1, fu2 as tune_temp measures them, at the corner's temperature,
#                slow and fast mode; from the same ac sweep each integrator's excess phase at a
#                quarter and half of its mode's clock
#   model_pass   C1, C2 in both modes, Rz at the corner and over -40..105 C, gr
#   model_noise  .noise of integrator 1 with its tuning loop, input-referred (fast mode; the
#                input-referred noise does not depend on the bank)
#   model_dacnoise  .noise of the DAC and its reference: the current into integrator 1's nodes
#   model_quant  comparator offset and hysteresis, Idac1, Idac2, the DAC's edge charges
# Fits: the memory term G3(s) = g3 + (d1 s + d2 s^2)/(1 + s tg)^2 (band 500 kHz) by least
# squares to G3 at the three tones' third harmonics (9.26, 13.6 and 37.0 kHz); each
# integrator's excess phase as an all-pass (1 - s td/2)/(1 + s td/2), td by least squares at
# fclk/4 and fclk/2 of each mode (the units' magnitude stays within 1.3 % of an ideal
# integrator's there: no second pole).
# Then writes $SIGNOFF_DIR/model_params.txt, builds the model with Verilator in
# $SIGNOFF_DIR/obj (--binary, -O2, one build job) and runs it:
#   +fu: the model's own integrator unity-gain frequencies, against the transistors':
#        fu_err_pct = the worst 100 |fu_model / fu_transistor - 1| of both integrators and modes;
#   each mode: -3 dBFS coherent tones at bins 13, 29, 47, 61 and 79 of 2^15 clocks (1/20 to
#        1/3 of the band; 1024 clocks settled, seed 1), each tone's SNDR and HD3 by
#        benches/sndr.tcl (Hann window, band fs/128, in-band noise and harmonics);
#        sndr_<mode>_db = the worst of the five;
#        tones at -40, -50, -60 and -70 dBFS at bin 79 (seeds 2 to 5): the in-band noise floor
#        nd_dbfs of each (noise and distortion against a full-scale tone's power);
#        dr_<mode>_db = -10 log10(mean of 10^(nd_dbfs/10)) over the four: full scale over the
#        small-signal noise floor;
#        the transistor tone record's tone (bench mod_tone: -3 dBFS at bin 7 of 4096 clocks after
#        32 settling clocks), every noise source off: <mode>_rec_sndr_db, _hd3_dbc, _nd_dbfs,
#        _v1_peak_v, to be set beside that record; and _rec_sndr_min_db, _max_db over the same
#        tone after 32 to 39 settling clocks (the spread of one noiseless tone's SNDR).
# Prints every parameter and figure as "name = number". Exits 1, with the reason on stderr,
# when a simulation fails, a value is missing or garbled, an integrator has left its
# operating point (output common mode more than 50 mV off vcm), a poly resistor makes no
# noise, or the model fails.

set here [file dirname [file normalize [info script]]]
source [file join $here model_run.tcl]
source [file join $here wrdata.tcl]
source [file join $here unity.tcl]
source [file join $here sndr.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cm_max_mv 50.0
    variable crest_v 0.2121
    variable osr 64
    variable nfft 32768
    variable bin 79
    variable fclk {slow 1.28e6 fast 5.12e6}
    variable dr_amps {-40 -50 -60 -70}
    # the SNDR tones: coherent bins of 2^15 clocks from about 1/20 to 1/3 of the band (256 bins)
    variable sndr_bins {13 29 47 61 79}
    # the transistor tone record's tone: bin 7 of 4096 clocks after 32, noise off
    variable rec_bin 7
    variable rec_nfft 4096
    variable rec_nsettle 32
    # the memory term's band limit: above the fast band's third harmonics (up to 120 kHz)
    variable g3_band_hz 500e3
    # the third tone of the memory fit: bin 29 of 2^15 fast clocks (4.531 kHz)
    variable mid_bin 29
}

# ---- fits -------------------------------------------------------------------------------------

# Least squares of the odd part: pts is a list of {v i} with each level at +v and -v;
# returns {g1 g3}: (i(v) - i(-v))/2 = g1 v + g3 v^3.
proc model::fit_odd {pts} {
    set pos [dict create]
    set neg [dict create]
    foreach p $pts {
        lassign $p v i
        set key [format %.5f [expr {abs($v)}]]
        if {$v > 0} { dict set pos $key [list $v $i] } elseif {$v < 0} { dict set neg $key [list $v $i] }
    }
    set s11 0.0; set s13 0.0; set s33 0.0; set b1 0.0; set b3 0.0; set n 0
    dict for {key pv} $pos {
        if {![dict exists $neg $key]} { error "level $key V has no negative counterpart" }
        lassign $pv vp ip
        lassign [dict get $neg $key] vm im
        set v [expr {($vp - $vm) / 2.0}]
        set o [expr {($ip - $im) / 2.0}]
        set s11 [expr {$s11 + $v ** 2}]
        set s13 [expr {$s13 + $v ** 4}]
        set s33 [expr {$s33 + $v ** 6}]
        set b1 [expr {$b1 + $o * $v}]
        set b3 [expr {$b3 + $o * $v ** 3}]
        incr n
    }
    if {$n < 2} { error "$n symmetric levels: a cubic fit needs at least two" }
    set det [expr {$s11 * $s33 - $s13 * $s13}]
    if {$det == 0} { error "singular cubic fit" }
    list [expr {($b1 * $s33 - $b3 * $s13) / $det}] [expr {($s11 * $b3 - $s13 * $b1) / $det}]
}

# The first and third harmonics of a current trace i(t) (lists t, i) driven from t0 by the
# peak-a sine a sin(2 pi f0 (t - t0)): the whole periods after the first, resampled at 2048
# points a period (as benches/hd3.tcl), each phase referred to the input sine's. Returns
# {g1 g3_re g3_im hd3_dbc ph1_deg}: the cubic term as a linear response G3 on v^3 at the third
# harmonic's frequency, G3(j 3 w) = g3_re + j g3_im, from the third's phasor P3 (a sine
# phasor: B e^(j theta) for B sin(phi + theta)): v^3 holds -(a^3/4) sin(3 phi), so
# G3 = -4 P3 / a^3 (a memoryless cubic i = g1 v + g3 v^3 gives G3 = g3, g3_im = 0); g1 the
# fundamental's in-phase part less the cubic's share 3/4 g3_re a^2; hd3_dbc the third against
# the fundamental; ph1_deg the fundamental's phase against the input's (the unit's delay).
# Errors: no whole period after the first, no fundamental, or a fundamental more than 10 deg
# off the input's phase (a sign or wiring error: the current must follow +gm v).
proc model::g3_of_tone {t i f0 a t0} {
    set per [expr {1.0 / $f0}]
    set tstart [expr {$t0 + $per}]
    set nper [expr {int(floor(([lindex $t end] - $tstart) / $per * (1.0 + 1e-9)))}]
    if {$nper < 1 || [lindex $t 0] > $tstart} { error "the tone run holds no whole period after the first" }
    set npts [expr {2048 * $nper}]
    set dt [expr {$nper * $per / $npts}]
    set pi [expr {acos(-1.0)}]
    set re1 0.0; set im1 0.0; set re3 0.0; set im3 0.0
    set k 0
    set n [llength $t]
    for {set m 0} {$m < $npts} {incr m} {
        set x [expr {$tstart + ($m + 0.5) * $dt}]
        while {$k < $n - 2 && [lindex $t [expr {$k + 1}]] < $x} { incr k }
        set ta [lindex $t $k]; set tb [lindex $t [expr {$k + 1}]]
        set ya [lindex $i $k]; set yb [lindex $i [expr {$k + 1}]]
        set v [expr {$ya + ($yb - $ya) * ($x - $ta) / ($tb - $ta)}]
        # the input's phase: tstart is one whole period after t0
        set ph [expr {2.0 * $pi * $f0 * ($x - $tstart)}]
        set re1 [expr {$re1 + $v * cos($ph)}]; set im1 [expr {$im1 - $v * sin($ph)}]
        set re3 [expr {$re3 + $v * cos(3.0 * $ph)}]; set im3 [expr {$im3 - $v * sin(3.0 * $ph)}]
    }
    # sine phasors B e^(j theta) of B sin(phi + theta): 2j X / npts
    set p1r [expr {-2.0 * $im1 / $npts}]; set p1i [expr {2.0 * $re1 / $npts}]
    set p3r [expr {-2.0 * $im3 / $npts}]; set p3i [expr {2.0 * $re3 / $npts}]
    set b1 [expr {hypot($p1r, $p1i)}]
    if {$b1 <= 0.0} { error "no fundamental in the current" }
    set ph1 [expr {atan2($p1i, $p1r) * 180.0 / $pi}]
    if {abs($ph1) > 10.0} {
        error "the current's fundamental is [format %.1f $ph1] deg off the input's: not +gm v (sign or wiring)"
    }
    set g3r [expr {-4.0 * $p3r / $a ** 3}]
    set g3i [expr {-4.0 * $p3i / $a ** 3}]
    set g1 [expr {$p1r / $a - 0.75 * $g3r * $a ** 2}]
    set b3 [expr {hypot($p3r, $p3i)}]
    list $g1 $g3r $g3i [expr {$b3 > 0 ? 20.0 * log10($b3 / $b1) : -999.0}] $ph1
}

# The cubic term's memory: G3(s) = g3 + (d1 s + d2 s^2) / (1 + s tg)^2 (tg = 1/(2 pi band)),
# fitted by least squares to measured points {f g3_re g3_im} (f: the third harmonic's
# frequency, Hz; two points give four equations for the three unknowns). Returns {g3 d1 d2}.
proc model::g3_fit {pts band} {
    if {[llength $pts] < 2} { error "[llength $pts] tone(s): the memory term needs at least two" }
    if {$band <= 0} { error "band $band Hz is not positive" }
    set pi [expr {acos(-1.0)}]
    set tg [expr {1.0 / (2.0 * $pi * $band)}]
    set rows {}
    foreach p $pts {
        lassign $p f gr gi
        if {$f <= 0} { error "tone frequency $f Hz is not positive" }
        set w [expr {2.0 * $pi * $f}]
        # h = 1/(1 + j w tg)^2 = 1/(1 - x^2 + 2 j x), x = w tg
        set x [expr {$w * $tg}]
        set dr [expr {1.0 - $x * $x}]; set di [expr {2.0 * $x}]
        set dd [expr {$dr * $dr + $di * $di}]
        set hr [expr {$dr / $dd}]; set hi [expr {-$di / $dd}]
        # s h = j w h; s^2 h = -w^2 h
        set c1r [expr {-$w * $hi}]; set c1i [expr {$w * $hr}]
        set c2r [expr {-$w * $w * $hr}]; set c2i [expr {-$w * $w * $hi}]
        # columns scaled to order one: g3, d1 w0, d2 w0^2 with w0 the first point's
        if {![info exists w0]} { set w0 $w }
        lappend rows [list 1.0 [expr {$c1r / $w0}] [expr {$c2r / $w0 ** 2}] $gr]
        lappend rows [list 0.0 [expr {$c1i / $w0}] [expr {$c2i / $w0 ** 2}] $gi]
    }
    # normal equations, 3 x 3, Gauss-Jordan with partial pivoting
    for {set r 0} {$r < 3} {incr r} {
        for {set c 0} {$c < 4} {incr c} {
            set acc 0.0
            foreach row $rows { set acc [expr {$acc + [lindex $row $r] * [lindex $row $c]}] }
            set N($r,$c) $acc
        }
    }
    for {set c 0} {$c < 3} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < 3} {incr r} { if {abs($N($r,$c)) > abs($N($p,$c))} { set p $r } }
        if {$N($p,$c) == 0.0} { error "singular memory fit (tones at one frequency?)" }
        for {set k 0} {$k < 4} {incr k} { set tmp $N($c,$k); set N($c,$k) $N($p,$k); set N($p,$k) $tmp }
        for {set r 0} {$r < 3} {incr r} {
            if {$r == $c} continue
            set q [expr {$N($r,$c) / $N($c,$c)}]
            for {set k $c} {$k < 4} {incr k} { set N($r,$k) [expr {$N($r,$k) - $q * $N($c,$k)}] }
        }
    }
    list [expr {$N(0,3) / $N(0,0)}] [expr {$N(1,3) / $N(1,1) / $w0}] [expr {$N(2,3) / $N(2,2) / $w0 ** 2}]
}

# {re im} of G3(j 2 pi f) = g3 + (d1 s + d2 s^2) / (1 + s tg)^2, tg = 1/(2 pi band).
proc model::g3_at {g3 d1 d2 band f} {
    set pi [expr {acos(-1.0)}]
    set w [expr {2.0 * $pi * $f}]
    set x [expr {$w / (2.0 * $pi * $band)}]
    set dr [expr {1.0 - $x * $x}]; set di [expr {2.0 * $x}]
    set dd [expr {$dr * $dr + $di * $di}]
    # numerator d1 j w - d2 w^2
    set nr [expr {-$d2 * $w * $w}]; set ni [expr {$d1 * $w}]
    list [expr {$g3 + ($nr * $dr + $ni * $di) / $dd}] [expr {($ni * $dr - $nr * $di) / $dd}]
}

# HD3 in dBc of a unit gm with the cubic G3 = g3_re + j g3_im at a tone of peak a.
proc model::hd3_of_g3 {gm g3r g3i a} {
    set h3 [expr {hypot($g3r, $g3i) * $a ** 3 / 4.0}]
    set h1 [expr {abs($gm * $a + 0.75 * $g3r * $a ** 3)}]
    if {$h3 == 0} { return -999.0 }
    expr {20.0 * log10($h3 / $h1)}
}

# ---- excess phase -------------------------------------------------------------------------------

# The integrator's response at f from an ac sweep (rows: frequency, then re, im of each
# response; the response in columns col, col + 1), interpolated linearly in log frequency:
# {|h| phase_deg}, the phase unwrapped from the first row.
proc model::response_at {rows col f} {
    set pi [expr {acos(-1.0)}]
    set prev ""
    foreach r $rows {
        set fr [lindex $r 0]
        set mag [expr {hypot([lindex $r $col], [lindex $r [expr {$col + 1}]])}]
        set ph [expr {atan2([lindex $r [expr {$col + 1}]], [lindex $r $col]) * 180.0 / $pi}]
        if {$prev ne ""} {
            lassign $prev pf pm pp
            if {$fr <= $pf} { error "frequencies do not rise at $fr" }
            while {$ph - $pp > 180.0} { set ph [expr {$ph - 360.0}] }
            while {$ph - $pp < -180.0} { set ph [expr {$ph + 360.0}] }
            if {$f >= $pf && $f <= $fr} {
                set u [expr {log($f / $pf) / log($fr / $pf)}]
                return [list [expr {$pm + $u * ($mag - $pm)}] [expr {$pp + $u * ($ph - $pp)}]]
            }
        }
        set prev [list $fr $mag $ph]
    }
    error "$f Hz is outside the sweep"
}

# The delay td of the all-pass (1 - s td/2)/(1 + s td/2), whose phase is -2 atan(pi f td),
# fitted by least squares (Newton) to measured excess phases: pts is a list of {f phase_deg}
# (phase below 0: a lag). Returns {td_s rms_err_deg}. A lead (phase above 0 at every point)
# gives td 0. Errors: no point, or a lag of 180 deg or more (beyond any all-pass).
proc model::allpass_fit {pts} {
    if {[llength $pts] == 0} { error "no phase point to fit" }
    set pi [expr {acos(-1.0)}]
    set td 0.0
    set n 0
    foreach p $pts {
        lassign $p f ph
        if {$f <= 0} { error "frequency $f is not positive" }
        if {$ph <= -180.0} { error "an excess lag of [format %.1f $ph] deg is beyond an all-pass" }
        if {$ph < 0} { set td [expr {$td + tan(-$ph * $pi / 360.0) / ($pi * $f)}]; incr n }
    }
    if {$n == 0} { return [list 0.0 0.0] }
    set td [expr {$td / $n}]
    for {set it 0} {$it < 50} {incr it} {
        set g 0.0; set h 0.0
        foreach p $pts {
            lassign $p f ph
            set x [expr {$pi * $f * $td}]
            set m [expr {-2.0 * atan($x) * 180.0 / $pi}]
            set dm [expr {-2.0 * $pi * $f / (1.0 + $x * $x) * 180.0 / $pi}]
            set g [expr {$g + ($m - $ph) * $dm}]
            set h [expr {$h + $dm * $dm}]
        }
        set step [expr {$g / $h}]
        set td [expr {$td - $step}]
        if {$td < 0} { set td 0.0 }
        if {abs($step) < 1e-15} break
    }
    set e 0.0
    foreach p $pts {
        lassign $p f ph
        set e [expr {$e + (-2.0 * atan($pi * $f * $td) * 180.0 / $pi - $ph) ** 2}]
    }
    list $td [expr {sqrt($e / [llength $pts])}]
}

# HD3 in dBc of i = g1 v + g3 v^3 for a tone of peak a.
proc model::hd3_dbc {g1 g3 a} {
    set h3 [expr {abs($g3) * $a ** 3 / 4.0}]
    set h1 [expr {abs($g1 * $a + 0.75 * $g3 * $a ** 3)}]
    if {$h3 == 0} { return -999.0 }
    expr {20.0 * log10($h3 / $h1)}
}

# {r27 tc1 tc2} of R(T) = r27 (1 + tc1 (T - 27) + tc2 (T - 27)^2) through R(-40), R(27), R(105).
proc model::rz_fit {rm40 r27 r105} {
    foreach r [list $rm40 $r27 $r105] { if {$r <= 0} { error "Rz $r is not positive" } }
    set d1 -67.0
    set d2 78.0
    set y1 [expr {$rm40 / $r27 - 1.0}]
    set y2 [expr {$r105 / $r27 - 1.0}]
    # y = a d + b d^2
    set det [expr {$d1 * $d2 ** 2 - $d2 * $d1 ** 2}]
    set a [expr {($y1 * $d2 ** 2 - $y2 * $d1 ** 2) / $det}]
    set b [expr {($d1 * $y2 - $d2 * $y1) / $det}]
    list $r27 $a $b
}

# ---- noise ------------------------------------------------------------------------------------

# Integral of a density given at rising frequencies f (list) as s (list, per Hz), taken as a
# power law between points, from lo to hi (inside the list's range).
proc model::integrate {f s lo hi} {
    if {$lo < [lindex $f 0] || $hi > [lindex $f end] || $lo >= $hi} {
        error "band [format %.4g $lo] .. [format %.4g $hi] Hz is not inside the sweep"
    }
    set tot 0.0
    for {set k 0} {$k < [llength $f] - 1} {incr k} {
        set fa [lindex $f $k]; set fb [lindex $f [expr {$k + 1}]]
        set sa [lindex $s $k]; set sb [lindex $s [expr {$k + 1}]]
        set a [expr {max($fa, $lo)}]; set b [expr {min($fb, $hi)}]
        if {$b <= $a} continue
        if {$sa <= 0 || $sb <= 0} {
            # straight line where a density is zero
            set ya [expr {$sa + ($sb - $sa) * ($a - $fa) / ($fb - $fa)}]
            set yb [expr {$sa + ($sb - $sa) * ($b - $fa) / ($fb - $fa)}]
            set tot [expr {$tot + 0.5 * ($ya + $yb) * ($b - $a)}]
            continue
        }
        set al [expr {log($sb / $sa) / log($fb / $fa)}]
        set sA [expr {$sa * ($a / $fa) ** $al}]
        if {abs($al + 1.0) < 1e-9} {
            set tot [expr {$tot + $sA * $a * log($b / $a)}]
        } else {
            set tot [expr {$tot + $sA * $a / ($al + 1.0) * (($b / $a) ** ($al + 1.0) - 1.0)}]
        }
    }
    return $tot
}

# Reads a noise.txt that model_noise or model_dacnoise wrote (wrdata of the noise1 plot: a
# header of names, then one row a frequency: frequency, inoise_spectrum, onoise_spectrum and
# every generator's contribution, densities in V/sqrt(Hz)). Returns a dict: f (list), th and
# fl (lists of V^2/Hz: the thermal and flicker sums, referred to the input by
# (inoise/onoise)^2 when refer is 1, else output-referred), poly_ok (1 when a res_high_po
# thermal term under the instance path poly_path is non-zero somewhere) and sum_err (the
# largest relative gap between the contributions' sum and onoise_spectrum^2). Flicker: BSIM4's
# and the resistors' 1overf terms; thermal: all other terms (channel, gate, body and terminal
# resistances, resistors' thermal).
proc model::read_noise {path refer {poly_path ".xcore.*"}} {
    if {![file readable $path]} { error "no such file or no readable file: $path" }
    set fh [open $path r]
    gets $fh header
    set names [regexp -all -inline {\S+} $header]
    set ncol [llength $names]
    set rows {}
    while {[gets $fh line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] == 0} continue
        if {[llength $w] != $ncol} { error "$path: a row of [llength $w] fields under $ncol names" }
        lappend rows $w
    }
    close $fh
    if {[llength $rows] < 2} { error "$path holds no noise sweep" }
    set iin [lsearch -exact $names inoise_spectrum]
    set iout [lsearch -exact $names onoise_spectrum]
    if {$iin < 0 || $iout < 0} { error "$path lacks inoise_spectrum or onoise_spectrum" }
    set mos_comp {1overf id igb igd igs rbdb rbpb rbpd rbps rbsb rd rg rs}
    set th_cols {}
    set fl_cols {}
    set poly {}
    set k 0
    foreach n $names {
        if {[regexp {^onoise\.m\.(.*)\.([^.]+)$} $n -> where comp] && [lsearch -exact $mos_comp $comp] >= 0} {
            if {$comp eq "1overf"} { lappend fl_cols $k } else { lappend th_cols $k }
        } elseif {[regexp {^onoise_r(.*)_(thermal|1overf)$} $n -> where comp]} {
            if {$comp eq "1overf"} { lappend fl_cols $k } else { lappend th_cols $k }
            if {$comp eq "thermal" && [string match $poly_path $where]} { lappend poly $k }
        }
        incr k
    }
    if {[llength $th_cols] == 0} { error "$path holds no device contribution" }
    set out [dict create f {} th {} fl {}]
    set poly_ok 0
    set sum_err 0.0
    foreach r $rows {
        foreach x $r { if {![string is double -strict $x]} { error "$path: $x is not a number" } }
        set vout [lindex $r $iout]
        if {$vout <= 0} { error "$path: zero output noise at [lindex $r 0] Hz" }
        set ref [expr {$refer ? ([lindex $r $iin] / $vout) ** 2 : 1.0}]
        set th 0.0
        set fl 0.0
        foreach c $th_cols { set th [expr {$th + [lindex $r $c] ** 2}] }
        foreach c $fl_cols { set fl [expr {$fl + [lindex $r $c] ** 2}] }
        set e [expr {abs(($th + $fl) / $vout ** 2 - 1.0)}]
        if {$e > $sum_err} { set sum_err $e }
        foreach c $poly { if {[lindex $r $c] > 0} { set poly_ok 1 } }
        dict lappend out f [lindex $r 0]
        dict lappend out th [expr {$th * $ref}]
        dict lappend out fl [expr {$fl * $ref}]
    }
    dict set out poly_ok $poly_ok
    dict set out sum_err $sum_err
    return $out
}

# ---- comparator -------------------------------------------------------------------------------

# {v_up v_dn}: the input (V) at which q flips on the up ramp (rising edges 6..17) and on the
# down ramp (23..34), each the mean of the inputs at the last edge before the flip and the
# first edge after it. vid: list of 40 inputs (mV); q: list of 40 levels (V); vh: vdd/2.
proc model::thresholds {vid q vh} {
    set res {}
    foreach {k0 k1 up} {6 18 1 23 35 0} {
        set found ""
        for {set k $k0} {$k < $k1} {incr k} {
            set prev [expr {[lindex $q [expr {$k - 1}]] > $vh}]
            set now [expr {[lindex $q $k] > $vh}]
            if {$prev != $now} {
                if {$now != $up} { error "q moved the wrong way at edge $k" }
                set found [expr {([lindex $vid [expr {$k - 1}]] + [lindex $vid $k]) / 2.0 * 1e-3}]
                break
            }
        }
        if {$found eq ""} { error "q did not flip on the [expr {$up ? "up" : "down"}] ramp" }
        lappend res $found
    }
    return $res
}

# fu_err_pct: the worst 100 |model / transistor - 1| over a list of {fu_model fu_transistor}
# pairs (both positive).
proc model::fu_err_pct {pairs} {
    if {[llength $pairs] == 0} { error "no fu pair to compare" }
    set worst 0.0
    foreach pr $pairs {
        lassign $pr fm ft
        if {![string is double -strict $fm] || ![string is double -strict $ft] || $fm <= 0 || $ft <= 0} {
            error "fu pair {$pr} is not two positive numbers"
        }
        set e [expr {100.0 * abs(double($fm) / $ft - 1.0)}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}

# ---- the run ----------------------------------------------------------------------------------

proc model::figure {name value {fmt %.6g}} {
    puts "$name = [format $fmt $value]"
}

proc model::check_cm {name mv} {
    variable cm_max_mv
    if {abs($mv) > $cm_max_mv} {
        error "$name: output common mode [format %.1f $mv] mV off vcm (more than $cm_max_mv mV): the integrator is not at its operating point"
    }
}

proc model::run {} {
    variable root
    variable crest_v
    variable osr
    variable nfft
    variable bin
    variable fclk
    variable dr_amps
    set dir [spicerun::env SIGNOFF_DIR]
    set temp [spicerun::env SIGNOFF_TEMP]
    set corner [spicerun::env SIGNOFF_CORNER]
    set b [file join $root benches]
    set P [dict create temp_c $temp vfs_v 0.3]

    # ---- Gm, output conductance, cubic term
    variable mid_bin
    set ftf [expr {$bin * [dict get $fclk fast] / $nfft}]
    set fts [expr {$bin * [dict get $fclk slow] / $nfft}]
    set ftm [expr {$mid_bin * [dict get $fclk fast] / $nfft}]
    set g [spicerun::deck $dir gm [file join $b model_gm.sp] [list fclk_mhz 5.12 ftone_fast $ftf ftone_slow $fts ftone_mid $ftm]]
    set p1 {}; set p2 {}
    for {set l 0} {$l <= 16} {incr l} {
        lassign [spicerun::need $g [list vin1_$l vin2_$l i1_$l i2_$l cm1_mv_$l cm2_mv_$l]] v1 v2 i1 i2 c1 c2
        model::check_cm "model_gm level $l, integrator 1" $c1
        model::check_cm "model_gm level $l, integrator 2" $c2
        if {$l >= 1 && $l <= 12} { lappend p1 [list $v1 $i1]; lappend p2 [list $v2 $i2] }
        set I1($l) $i1; set I2($l) $i2
    }
    lassign [model::fit_odd $p1] gm1 g3
    lassign [model::fit_odd $p2] gm2 g3_2
    set g1out [expr {-($I1(15) - $I1(14)) / 0.04}]
    set g2out [expr {-($I2(15) - $I2(14)) / 0.04}]
    if {$gm1 <= 0 || $gm2 <= 0} { error "a Gm came out <= 0 ($gm1, $gm2 S): sign or wiring" }
    dict set P gm1_s $gm1
    dict set P g1_out_s $g1out
    dict set P gm2_s $gm2
    dict set P g2_out_s $g2out
    model::figure vtune_v [lindex [spicerun::need $g vtune_v] 0]
    model::figure gm1_hd3_static_dbc [model::hd3_dbc $gm1 $g3 $crest_v] %.2f
    model::figure gm2_g3_static_a_v3 $g3_2

    # ---- the first Gm's third-order term at three tones (-3 dBFS crest: each mode's bin 79
    # and the fast mode's bin 29), from the same run: G3 at each tone's third harmonic, in
    # phase and in quadrature against the input, and the memory term G3(s) fitted to the three
    set rows [wrdata::rows [file join $dir gm tone.txt] 3 model_gm]
    set tslow [expr {172e-6 + 3.0 / $ftf}]
    set tmid [expr {$tslow + 3.0 / $fts + 2e-6}]
    set g3pts {}
    foreach m {fast slow mid} t0 [list 170e-6 $tslow $tmid] ft [list $ftf $fts $ftm] {
        set t1 [expr {$t0 + 3.0 / $ft}]
        set tt {}; set ii {}
        foreach r $rows {
            lassign $r a c d
            if {$a < $t0 || $a > $t1} continue
            model::check_cm "model_gm $m tone, integrator 1" $d
            lappend tt $a; lappend ii $c
        }
        if {[llength $tt] < 100} { error "model_gm: the $m tone holds [llength $tt] points" }
        lassign [model::g3_of_tone $tt $ii $ft $crest_v $t0] g1t g3r g3i h3 ph1
        set G3($m) [list $g3r $g3i $h3]
        lappend g3pts [list [expr {3.0 * $ft}] $g3r $g3i]
        model::figure gm1_g3_${m}_re_a_v3 $g3r
        model::figure gm1_g3_${m}_im_a_v3 $g3i
        model::figure gm1_hd3_${m}_dbc $h3 %.2f
        model::figure gm1_ph1_${m}_deg $ph1 %.4f
    }
    variable g3_band_hz
    lassign [model::g3_fit $g3pts $g3_band_hz] g3m d1 d2
    dict set P gm1_g3_a_v3 $g3m
    dict set P gm1_g3d1_a_s_v3 $d1
    dict set P gm1_g3d2_a_s2_v3 $d2
    dict set P g3_band_hz $g3_band_hz
    model::figure gm1_g3_static_a_v3 $g3
    foreach m {fast slow mid} ft [list $ftf $fts $ftm] {
        lassign [model::g3_at $g3m $d1 $d2 $g3_band_hz [expr {3.0 * $ft}]] fr fi
        model::figure gm1_hd3_${m}_fit_dbc [model::hd3_of_g3 $gm1 $fr $fi $crest_v] %.2f
        lassign $G3($m) gr gi
        model::figure gm1_g3_${m}_fit_err_pct [expr {100.0 * hypot($fr - $gr, $fi - $gi) / hypot($gr, $gi)}] %.2f
    }

    # ---- transistor fu, both modes
    foreach m {slow fast} {
        set v [spicerun::deck $dir fu_$m [file join $b model_fu.sp] [list fclk_mhz [expr {[dict get $fclk $m] / 1e6}]]]
        lassign [spicerun::need $v {cm1_off_mv cm2_off_mv}] c1 c2
        model::check_cm "model_fu $m, integrator 1" $c1
        model::check_cm "model_fu $m, integrator 2" $c2
        set rows [wrdata::rows [file join $dir fu_$m fu.txt] 5 model_fu]
        foreach {i col} {1 1 2 3} {
            lassign [unity::crossing $rows $col] fu ph
            set ph [expr {$ph - 360.0 * round($ph / 360.0)}]
            if {abs($ph + 90.0) > 45.0} { error "model_fu $m: phase at fu$i is [format %.1f $ph] deg, not an integrator's" }
            set FT($i,$m) $fu
            model::figure fu${i}_${m}_hz $fu
            # the unit's excess phase at a quarter and half the clock: the response's phase
            # less the lossy integrator's own, -90 deg + atan(g_out / (w C)), with the node's
            # conductance from model_gm and C = gm / (2 pi fu) from this sweep
            set gi [expr {$i == 1 ? $gm1 : $gm2}]
            set go [expr {$i == 1 ? $g1out : $g2out}]
            set ceff [expr {$gi / (2.0 * acos(-1.0) * $fu)}]
            set pts {}
            foreach d {4 2} {
                set f [expr {[dict get $fclk $m] / $d}]
                lassign [model::response_at $rows $col $f] mag phf
                set own [expr {atan($go / (2.0 * acos(-1.0) * $f * $ceff)) * 180.0 / acos(-1.0)}]
                set ex [expr {$phf + 90.0 - $own}]
                lappend pts [list $f $ex]
                model::figure int${i}_ph_fclk${d}_${m}_deg $ex %.3f
                model::figure int${i}_mag_fclk${d}_${m} [expr {$mag * $f / $fu}] %.4f
            }
            lassign [model::allpass_fit $pts] td err
            dict set P int${i}_td_${m}_s $td
            model::figure int${i}_td_${m}_fit_err_deg $err %.3f
        }
    }

    # ---- C1, C2, Rz, gr
    set v [spicerun::deck $dir pass [file join $b model_pass.sp]]
    lassign [spicerun::need $v {c1_slow_f c1_fast_f c2_slow_f c2_fast_f gr_s rz_ohm rz_ohm_tm40 rz_ohm_t27 rz_ohm_t105}] \
        c1s c1f c2s c2f gr rz rzm40 rz27 rz105
    foreach n {c1s c1f c2s c2f gr rz} { if {[set $n] <= 0} { error "model_pass: $n = [set $n] is not positive" } }
    lassign [model::rz_fit $rzm40 $rz27 $rz105] r27 tc1 tc2
    foreach n {c1_slow_f c1_fast_f c2_slow_f c2_fast_f} val [list $c1s $c1f $c2s $c2f] { dict set P $n $val }
    dict set P rz_t27_ohm $r27
    dict set P rz_tc1_per_c $tc1
    dict set P rz_tc2_per_c2 $tc2
    dict set P gr_s $gr
    model::figure rz_ohm $rz
    model::figure rz_drift_pct [expr {100.0 * ($rz105 - $rzm40) / $rz27}] %.3f

    # ---- comparator, DAC
    set v [spicerun::deck $dir quant [file join $b model_quant.sp] {fclk_mhz 5.12}]
    set vid {}; set q {}
    for {set k 0} {$k < 40} {incr k} {
        lassign [spicerun::need $v [list vid_mv_$k q_$k]] a c
        lappend vid $a; lappend q $c
    }
    lassign [model::thresholds $vid $q [expr {[spicerun::env SIGNOFF_VDD] / 2.0}]] vup vdn
    dict set P cmp_offset_v [expr {($vup + $vdn) / 2.0}]
    dict set P cmp_hyst_v [expr {($vup - $vdn) / 2.0}]
    lassign [spicerun::need $v {idac1_a idac2_a q1_rise_c q1_fall_c q2_rise_c q2_fall_c}] i1 i2 q1r q1f q2r q2f
    if {$i1 <= 0 || $i2 <= 0} { error "model_quant: Idac1 $i1, Idac2 $i2 not positive" }
    dict set P idac1_a $i1
    dict set P idac2_a $i2
    # the deck integrates i(p) - i(n), twice the model's differential current
    dict set P dq1_rise_c [expr {$q1r / 2.0}]
    dict set P dq1_fall_c [expr {$q1f / 2.0}]
    dict set P dq2_rise_c [expr {$q2r / 2.0}]
    dict set P dq2_fall_c [expr {$q2f / 2.0}]
    model::figure dac_skew1_ps [expr {($q1r + $q1f) / (4.0 * $i1) * 1e12}] %.2f
    model::figure fs_v [expr {$i1 / $gm1}] %.5f

    # ---- noise (estimates from .noise): integrator 1 with its tuning loop, and the DAC
    set v [spicerun::deck $dir noise [file join $b model_noise.sp] {fclk_mhz 5.12}]
    model::check_cm "model_noise, integrator 1" [lindex [spicerun::need $v cm1_off_mv] 0]
    set nz [model::read_noise [file join $dir noise noise.txt] 1]
    set v [spicerun::deck $dir dacnoise [file join $b model_dacnoise.sp]]
    set nd [model::read_noise [file join $dir dacnoise noise.txt] 0 ".xdref.*"]
    foreach {name d} [list model_noise $nz model_dacnoise $nd] {
        if {![dict get $d poly_ok]} { error "$name: no res_high_po makes thermal noise" }
        if {[dict get $d sum_err] > 0.01} {
            error "$name: the contributions sum to [format %.2f [expr {100 * [dict get $d sum_err]}]] % off the total noise"
        }
    }
    set f [dict get $nz f]
    if {$f ne [dict get $nd f]} { error "model_noise and model_dacnoise swept other frequencies" }
    # the DAC's current (half of i(o1p) - i(o1n) = v(o1p,o1n)/20 kOhm) over Gm1: input-referred
    set k [expr {1.0 / (20e3 * $gm1) ** 2}]
    dict set nd th [lmap x [dict get $nd th] {expr {$x * $k}}]
    dict set nd fl [lmap x [dict get $nd fl] {expr {$x * $k}}]
    foreach m {slow fast} {
        set fs [dict get $fclk $m]
        set lo [expr {3.0 * $fs / $nfft}]
        set hi [expr {$fs / (2.0 * $osr)}]
        set tot 0.0
        foreach grp {int1 dac} d [list $nz $nd] {
            set pth [model::integrate $f [dict get $d th] $lo $hi]
            set pfl [model::integrate $f [dict get $d fl] $lo $hi]
            set N($grp,th,$m) [expr {$pth / ($hi - $lo)}]
            set N($grp,fl,$m) [expr {$pfl / log($hi / $lo)}]
            set tot [expr {$tot + $pth + $pfl}]
            model::figure noise_${grp}_th_${m}_uv [expr {sqrt($pth) * 1e6}] %.3f
            model::figure noise_${grp}_fl_${m}_uv [expr {sqrt($pfl) * 1e6}] %.3f
        }
        model::figure noise_total_${m}_uv [expr {sqrt($tot) * 1e6}] %.3f
    }
    dict set P n1_th_slow_v2_hz $N(int1,th,slow)
    dict set P n1_fl_slow_v2 $N(int1,fl,slow)
    dict set P n1_th_fast_v2_hz $N(int1,th,fast)
    dict set P n1_fl_fast_v2 $N(int1,fl,fast)
    # the DAC's noise: one density for both modes, fitted over the fast band (white) and over
    # both bands together (flicker, 3 fs_slow/N to the fast band's edge)
    set lo [expr {3.0 * [dict get $fclk slow] / $nfft}]
    set hi [expr {[dict get $fclk fast] / (2.0 * $osr)}]
    dict set P ndac_th_v2_hz $N(dac,th,fast)
    dict set P ndac_fl_v2 [expr {[model::integrate $f [dict get $nd fl] $lo $hi] / log($hi / $lo)}]
    dict set P v1_limit_v 0.3
    dict set P y_limit_v 0.5

    # ---- the parameter file
    set pf [file join $dir model_params.txt]
    set fh [open $pf w]
    puts $fh "# Parameters of model/modulator.sv at $corner ($temp C), from benches/model_*.sp"
    puts $fh "# (transistors, through signoff's header and netlist); noise densities are estimates"
    puts $fh "# from .noise. Limits: integrator 1 +-0.3 V (headroom bench), integrator 2 +-0.5 V (DR-2)."
    dict for {k val} $P {
        puts $fh "$k [format %.8g $val]"
        model::figure $k $val %.8g
    }
    close $fh

    # ---- the model
    set obj [file join $dir obj]
    file mkdir $obj
    if {[catch {exec verilator --binary -O2 --sched-zero-delay --build-jobs 1 --top-module model_tb \
                    -Mdir $obj -o Vmodel_tb [file join $root model modulator.sv] [file join $root model model_tb.sv] \
                    > [file join $dir verilator.log] 2>@1} msg]} {
        error "Verilator failed ($msg); see [file join $dir verilator.log]"
    }
    set exe [file join $obj Vmodel_tb]
    set out [exec $exe +params=$pf +fu 2>@1]
    set pairs {}
    foreach i {1 2} {
        foreach m {slow fast} {
            if {![regexp "model_fu${i}_${m}_hz = (\\S+)" $out -> fm] || ![string is double -strict $fm] || $fm <= 0} {
                error "the model printed no fu$i in the $m mode: $out"
            }
            model::figure model_fu${i}_${m}_hz $fm
            lappend pairs [list $fm $FT($i,$m)]
        }
    }
    set err [model::fu_err_pct $pairs]
    variable sndr_bins
    variable rec_bin
    variable rec_nfft
    variable rec_nsettle
    foreach m {slow fast} {
        # the -3 dBFS tones (seed 1): every tone's SNDR and HD3; the row's figure is the worst
        set tones {}
        set peaks [dict create model_swing_warnings 0 model_v1_peak_v 0.0 model_y_peak_v 0.0]
        foreach k $sndr_bins {
            set bits [file join $dir [expr {$k == $bin ? "bits_${m}_m3.txt" : "bits_${m}_m3_bin$k.txt"}]]
            set log [exec $exe +params=$pf +mode=$m +amp_dbfs=-3 +bin=$k +nfft=$nfft +seed=1 +out=$bits 2>@1]
            foreach n {model_swing_warnings model_v1_peak_v model_y_peak_v} {
                if {![regexp "$n = (\\S+)" $log -> x] || ![string is double -strict $x]} { error "the model printed no $n ($m mode, bin $k)" }
                dict set peaks $n [expr {$n eq "model_swing_warnings" ? [dict get $peaks $n] + $x : max([dict get $peaks $n], $x)}]
            }
            set pw [sndr::power [sndr::read_samples $bits]]
            lassign [sndr::measure_power $pw $k $osr] s sig nd
            set h [sndr::hd3_power $pw $k]
            model::figure ${m}_sndr_bin${k}_db $s %.3f
            model::figure ${m}_hd3_bin${k}_dbc $h %.3f
            if {$k == $bin} { model::figure ${m}_sig_dbfs $sig %.3f }
            lappend tones [list $k $s]
        }
        lassign [sndr::worst $tones] kw sw
        set SNDR($m) $sw
        model::figure ${m}_sndr_worst_bin $kw %d
        foreach n {model_swing_warnings model_v1_peak_v model_y_peak_v} {
            model::figure [string map [list model_ "${m}_"] $n] [dict get $peaks $n]
        }
        # the small tones at bin 79 (seeds 2 to 5): the dynamic range
        set acc 0.0
        set seed 2
        foreach a $dr_amps {
            set bits [file join $dir bits_${m}_m[expr {-$a}].txt]
            exec $exe +params=$pf +mode=$m +amp_dbfs=$a +bin=$bin +nfft=$nfft +seed=$seed +out=$bits
            lassign [sndr::measure [sndr::read_samples $bits] $bin $osr] s2 sig2 nd2
            model::figure ${m}_nd_dbfs_m[expr {-$a}] $nd2 %.3f
            set acc [expr {$acc + pow(10.0, $nd2 / 10.0)}]
            incr seed
        }
        set DR($m) [expr {-10.0 * log10($acc / [llength $dr_amps])}]
        # the transistor tone record's tone (bench mod_tone: bin 7 of 4096 clocks after 32),
        # every noise source off, to be set beside that record
        set bits [file join $dir bits_${m}_rec.txt]
        set log [exec $exe +params=$pf +mode=$m +amp_dbfs=-3 +bin=$rec_bin +nfft=$rec_nfft +nsettle=$rec_nsettle \
                     +noise=0 +out=$bits 2>@1]
        if {![regexp {model_v1_peak_v = (\S+)} $log -> x]} { error "the model printed no model_v1_peak_v ($m mode, record tone)" }
        set pw [sndr::power [sndr::read_samples $bits]]
        lassign [sndr::measure_power $pw $rec_bin $osr] s sig nd
        model::figure ${m}_rec_sndr_db $s %.3f
        model::figure ${m}_rec_hd3_dbc [sndr::hd3_power $pw $rec_bin] %.3f
        model::figure ${m}_rec_nd_dbfs $nd %.3f
        model::figure ${m}_rec_v1_peak_v $x
        # the same tone started 1 to 7 clocks later: the spread of one noiseless tone's SNDR
        # (the 1-bit loop's pattern follows its start; the record's start is not the model's)
        set lo $s; set hi $s
        for {set k 1} {$k <= 7} {incr k} {
            exec $exe +params=$pf +mode=$m +amp_dbfs=-3 +bin=$rec_bin +nfft=$rec_nfft \
                +nsettle=[expr {$rec_nsettle + $k}] +noise=0 +out=$bits
            lassign [sndr::measure [sndr::read_samples $bits] $rec_bin $osr] sk
            set lo [expr {min($lo, $sk)}]; set hi [expr {max($hi, $sk)}]
        }
        model::figure ${m}_rec_sndr_min_db $lo %.3f
        model::figure ${m}_rec_sndr_max_db $hi %.3f
    }
    dict for {k sec} $spicerun::seconds { model::figure run_s_$k $sec %.1f }
    model::figure fu_err_pct $err %.4f
    model::figure sndr_slow_db $SNDR(slow) %.3f
    model::figure sndr_fast_db $SNDR(fast) %.3f
    model::figure dr_slow_db $DR(slow) %.3f
    model::figure dr_fast_db $DR(fast) %.3f
}

if {[info exists ::argv0] && [file tail $::argv0] eq "model.tcl"} {
    if {[catch {model::run} msg]} {
        puts stderr "model.tcl: $msg"
        exit 1
    }
    exit 0
}
