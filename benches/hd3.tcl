# Third harmonic of the first Gm's output current, and the output common mode, for gm_hd3.
#
# Usage: tclsh benches/hd3.tcl [FILE] [-f HZ] [-vcm V]
#   FILE  hd3.txt as gm_hd3 writes it with `wrdata` under `set wr_singlescale` (an optional
#         first line of names, then one line per time point, three numbers: time in s, the
#         differential output current in A, the output common mode in V); default hd3.txt in
#         $SIGNOFF_DIR. -f: the tone in Hz; without it the tone is read from hd3_tone.txt
#         beside FILE (one line "ftone_hz NUMBER", as gm_hd3 writes it for its condition
#         ftone_khz). -vcm: the reference (default 0.9 V, 3/4 of the bench's 1.2 V vref).
# Skips the first tone period (settling), takes the largest whole number of periods after it,
# resamples the current on a uniform grid (linear interpolation, 2048 points a period) and
# takes the first and third harmonics by a DFT. Prints
#   cm_off_mv = the largest |common mode - vcm| over the measured periods, in mV
#   hd3_dbc   = 20 log10(|third| / |first|)
# Exits 1, with the reason on stderr, on a missing, empty or garbled file (the trace or the
# tone file), on fewer than one whole period after the first, on a zero fundamental, when the
# fundamental carries less than 90 % of the current's AC power (the trace is not a tone at
# that frequency: a wrong tone), or when the common mode is more than 20 mV off vcm (DR-9):
# then hd3_dbc is not printed.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval hd3 {
    variable cm_limit_mv 20.0
    # least share of the AC power in the fundamental: below it the trace is not the tone
    variable tone_share_min 0.9
}

# Returns the tone in Hz from a tone file: one line "ftone_hz NUMBER", NUMBER > 0.
proc hd3::read_tone {path} {
    if {![file readable $path]} { error "hd3: no such file or no readable file: $path (the tone)" }
    set fh [open $path r]
    set text [string trim [read $fh]]
    close $fh
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] != 2 || [lindex $words 0] ne "ftone_hz"
        || ![string is double -strict [lindex $words 1]]
        || [string match -nocase *nan* [lindex $words 1]]
        || [string match -nocase *inf* [lindex $words 1]]
        || [lindex $words 1] <= 0} {
        error "hd3: $path is not one line \"ftone_hz NUMBER\" with a positive number: $text"
    }
    return [lindex $words 1]
}

# Returns {t i cm}: three lists of numbers.
proc hd3::read_trace {path} {
    set t {}; set i {}; set cm {}
    foreach row [wrdata::rows $path 3 hd3 lines] n $lines {
        lassign $row a b c
        if {[llength $t] > 0 && $a <= [lindex $t end]} {
            error "hd3: time does not increase at line $n of $path"
        }
        lappend t $a; lappend i $b; lappend cm $c
    }
    return [list $t $i $cm]
}

# Linear interpolation of (t, y) at time x (t rising, x inside [t0, tend]); k is a hint index
# (returned updated) so that a rising sequence of x costs one pass.
proc hd3::interp {t y x kvar} {
    upvar $kvar k
    set n [llength $t]
    while {$k < $n - 2 && [lindex $t [expr {$k + 1}]] < $x} { incr k }
    set t0 [lindex $t $k]; set t1 [lindex $t [expr {$k + 1}]]
    set y0 [lindex $y $k]; set y1 [lindex $y [expr {$k + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
}

# Returns {hd3_dbc cm_off_mv}; errors on a short run or a zero fundamental.
proc hd3::measure {t i cm f0 vcm} {
    set per [expr {1.0 / $f0}]
    set tstart [expr {[lindex $t 0] + $per}]
    set span [expr {[lindex $t end] - $tstart}]
    set nper [expr {int(floor($span / $per * (1.0 + 1e-9)))}]
    if {$nper < 1} {
        error "hd3: the run holds no whole tone period after the first (span [format %.3g [expr {[lindex $t end] - [lindex $t 0]}]] s)"
    }
    set npts [expr {2048 * $nper}]
    set dt [expr {$nper * $per / $npts}]
    set pi [expr {acos(-1.0)}]
    set re1 0.0; set im1 0.0; set re3 0.0; set im3 0.0
    set s1 0.0; set s2 0.0
    set k 0
    for {set m 0} {$m < $npts} {incr m} {
        set x [expr {$tstart + ($m + 0.5) * $dt}]
        set v [hd3::interp $t $i $x k]
        set ph [expr {2.0 * $pi * $f0 * ($x - $tstart)}]
        set re1 [expr {$re1 + $v * cos($ph)}]; set im1 [expr {$im1 - $v * sin($ph)}]
        set re3 [expr {$re3 + $v * cos(3.0 * $ph)}]; set im3 [expr {$im3 - $v * sin(3.0 * $ph)}]
        set s1 [expr {$s1 + $v}]; set s2 [expr {$s2 + $v * $v}]
    }
    set a1 [expr {hypot($re1, $im1)}]
    set a3 [expr {hypot($re3, $im3)}]
    if {$a1 <= 0.0} { error "hd3: no fundamental in the current" }
    # the fundamental's power (amplitude 2 a1/N, power half its square) against the AC power
    variable tone_share_min
    set pac [expr {$s2 / $npts - ($s1 / $npts) ** 2}]
    set p1 [expr {2.0 * ($a1 / $npts) ** 2}]
    if {$pac <= 0.0 || $p1 < $tone_share_min * $pac} {
        error "hd3: the current is not a tone at [format %g $f0] Hz: the fundamental holds\
            [format %.3g [expr {$pac > 0.0 ? 100.0 * $p1 / $pac : 0.0}]] % of its AC power"
    }
    if {$a3 <= 0.0} { set a3 [expr {$a1 * 1e-12}] }
    set hd3 [expr {20.0 * log10($a3 / $a1)}]
    # common mode over the measured periods (every sample inside them)
    set worst 0.0
    set tend [expr {$tstart + $nper * $per}]
    foreach tt $t c $cm {
        if {$tt < $tstart || $tt > $tend} continue
        set d [expr {abs($c - $vcm) * 1e3}]
        if {$d > $worst} { set worst $d }
    }
    return [list $hd3 $worst]
}

proc hd3::main {argv} {
    variable cm_limit_mv
    set f0 ""; set vcm 0.9; set path ""
    while {[llength $argv] > 0} {
        set argv [lassign $argv a]
        switch -- $a {
            -f   { set argv [lassign $argv f0] }
            -vcm { set argv [lassign $argv vcm] }
            default { set path $a }
        }
    }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "hd3: no FILE and no SIGNOFF_DIR" }
        set path [file join $::env(SIGNOFF_DIR) hd3.txt]
    } elseif {![file exists $path] && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    lassign [hd3::read_trace $path] t i cm
    if {$f0 eq ""} {
        set f0 [hd3::read_tone [file join [file dirname $path] hd3_tone.txt]]
    }
    lassign [hd3::measure $t $i $cm $f0 $vcm] h c
    puts [format "cm_off_mv = %.3f" $c]
    if {$c > $cm_limit_mv} {
        error "hd3: output common mode [format %.1f $c] mV off vcm (limit $cm_limit_mv mV): hd3 not judged"
    }
    puts [format "hd3_dbc = %.2f" $h]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {hd3::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
