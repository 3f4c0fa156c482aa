# Effective capacitance and switched-bank time constant of capbank_c1 and capbank_c2, for
# the capbank bench (DR-10).
#
# Usage: tclsh benches/capbank.tcl [FILE]
#   FILE  capbank.txt as benches/capbank.sp writes it (default: in $SIGNOFF_DIR): an optional
#         first line of names, then one line per point of six numbers:
#           cm (V)  f (Hz)  cell (1 or 2)  mode (1 slow, 0 fast)  Re(Y) (S)  Im(Y) (S)
#         Y: the cell's differential admittance across its capacitor at common mode cm.
# For each cell k (1, 2):
#   ck_eff_pf   Im(Y)/(2 pi f) in the slow mode at vcm (0.9 V) and fslow (63 kHz), in pF
#   ck_fast_pf  the same in the fast mode at ffast (252 kHz)
#   ck_span_pct (max - min)/ck_eff of the slow-mode C over the cell's swing, in %
#   one switched bank, at ftau (5 MHz) and each cm of the swing (vcm - swing .. vcm + swing,
#   C1 0.15 V, C2 0.25 V): Zb = nbank/(Y(slow) - Y(fast)) = 2 Ron + 1/(j w Cb), so
#   2 Ron = Re(Zb), Cb = -1/(w Im(Zb)), tau = 2 Ron Cb; worst (largest) tau over the swing:
#   ck_tau_ns   the worst tau, in ns
#   ck_tau_ratio  ck_tau_ns / (T/50), T = 781.25 ns (slow mode, 1.28 MHz): the rule is <= 1
#   ck_ron_ohm  Ron of one gate (Re(Zb)/2) at the worst point
#   ck_bank_pf  Cb at the worst point (12.2 pF for C1, 6.51 pF for C2 by design)
#   ck_tau_cm_v the common mode of the worst point
# Exits 1, with the reason on stderr, on a missing, empty or garbled file; when a needed
# point (vcm in both modes at fslow and ffast, both ends and vcm of the swing at ftau in both
# modes) is missing; when a bank's 2 Ron or Cb comes out <= 0 (modes swapped, no bank
# switched); or on a cell with no points.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval capbank {
    variable nbank 3
    variable tclk 781.25e-9
    variable vcm 0.9
    variable fslow 63e3
    variable ffast 252e3
    variable ftau 5e6
    variable swing {1 0.15 2 0.25}
}

# Returns a dict keyed by "cm f cell mode" (cm to 1 mV, f to 1 Hz) of {re im}.
proc capbank::read_table {path} {
    set d [dict create]
    foreach row [wrdata::rows $path 6 capbank lines] n $lines {
        lassign $row cm fr cell mode re im
        if {$cell != 1 && $cell != 2} { error "capbank: line $n of $path: cell $cell is not 1 or 2" }
        if {$mode != 0 && $mode != 1} { error "capbank: line $n of $path: mode $mode is not 0 or 1" }
        if {$fr <= 0} { error "capbank: line $n of $path: frequency $fr is not positive" }
        dict set d [capbank::key $cm $fr $cell $mode] [list $re $im]
    }
    return $d
}

proc capbank::key {cm fr cell mode} {
    return [format "%.3f %.0f %d %d" $cm $fr [expr {int($cell)}] [expr {int($mode)}]]
}

proc capbank::point {d cm fr cell mode} {
    set k [capbank::key $cm $fr $cell $mode]
    if {![dict exists $d $k]} {
        set m [expr {$mode ? "slow" : "fast"}]
        error "capbank: no point for C$cell, $m mode, cm [format %.3f $cm] V, f [format %.0f $fr] Hz"
    }
    return [dict get $d $k]
}

# The common-mode values of cell's points at ftau inside [lo, hi] (with both modes present).
proc capbank::swing_points {d cell fr lo hi} {
    set out {}
    dict for {k v} $d {
        lassign $k cm f c m
        if {$c != $cell || abs($f - $fr) > 0.5 || $m != 1} continue
        if {$cm < $lo - 1e-6 || $cm > $hi + 1e-6} continue
        lappend out $cm
    }
    return [lsort -real -unique $out]
}

# Returns {ron2 cb tau}: one bank's 2 Ron (Ohm), C (F) and tau (s) from Y(slow), Y(fast).
proc capbank::bank {ys yf fr nbank} {
    lassign $ys rs is
    lassign $yf rf if
    set dr [expr {$rs - $rf}]
    set di [expr {$is - $if}]
    set m2 [expr {$dr * $dr + $di * $di}]
    if {$m2 <= 0.0} { error "capbank: the slow and fast admittances are equal: no bank switched" }
    set zr [expr {$nbank * $dr / $m2}]
    set zi [expr {-$nbank * $di / $m2}]
    set w [expr {2.0 * acos(-1.0) * $fr}]
    if {$zr <= 0.0} { error "capbank: a bank's series resistance is [format %.3g $zr] Ohm (not positive): modes swapped?" }
    if {$zi >= 0.0} { error "capbank: a bank's reactance is not capacitive: modes swapped?" }
    set cb [expr {-1.0 / ($w * $zi)}]
    return [list $zr $cb [expr {$zr * $cb}]]
}

# Returns a dict of the figures of one cell.
proc capbank::measure {d cell} {
    variable nbank; variable tclk; variable vcm; variable fslow; variable ffast; variable ftau
    variable swing
    set pi [expr {acos(-1.0)}]
    set sw [dict get $swing $cell]
    set lo [expr {$vcm - $sw}]
    set hi [expr {$vcm + $sw}]
    set r [dict create]
    set ys [capbank::point $d $vcm $fslow $cell 1]
    set yf [capbank::point $d $vcm $ffast $cell 0]
    set ceff [expr {[lindex $ys 1] / (2.0 * $pi * $fslow)}]
    set cfast [expr {[lindex $yf 1] / (2.0 * $pi * $ffast)}]
    if {$ceff <= 0.0 || $cfast <= 0.0} { error "capbank: C$cell reads no capacitance" }
    dict set r eff_pf [expr {$ceff * 1e12}]
    dict set r fast_pf [expr {$cfast * 1e12}]
    # the swing must be covered: both ends and vcm
    foreach need [list $lo $vcm $hi] {
        capbank::point $d $need $ftau $cell 1
        capbank::point $d $need $ftau $cell 0
        capbank::point $d $need $fslow $cell 1
    }
    set cmin ""; set cmax ""
    set worst ""
    foreach cm [capbank::swing_points $d $cell $ftau $lo $hi] {
        set c [expr {[lindex [capbank::point $d $cm $fslow $cell 1] 1] / (2.0 * $pi * $fslow)}]
        if {$cmin eq "" || $c < $cmin} { set cmin $c }
        if {$cmax eq "" || $c > $cmax} { set cmax $c }
        lassign [capbank::bank [capbank::point $d $cm $ftau $cell 1] \
                     [capbank::point $d $cm $ftau $cell 0] $ftau $nbank] ron2 cb tau
        if {$worst eq "" || $tau > [lindex $worst 2]} { set worst [list $ron2 $cb $tau $cm] }
    }
    lassign $worst ron2 cb tau cm
    dict set r span_pct [expr {100.0 * ($cmax - $cmin) / $ceff}]
    dict set r tau_ns [expr {$tau * 1e9}]
    dict set r tau_ratio [expr {$tau / ($tclk / 50.0)}]
    dict set r ron_ohm [expr {$ron2 / 2.0}]
    dict set r bank_pf [expr {$cb * 1e12}]
    dict set r tau_cm_v $cm
    return $r
}

proc capbank::main {argv} {
    set path ""
    if {[llength $argv] > 1} { error "capbank: usage: tclsh benches/capbank.tcl \[FILE\]" }
    if {[llength $argv] == 1} { set path [lindex $argv 0] }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "capbank: no FILE and no SIGNOFF_DIR" }
        set path [file join $::env(SIGNOFF_DIR) capbank.txt]
    } elseif {![file exists $path] && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    set d [capbank::read_table $path]
    set out {}
    foreach cell {1 2} {
        set r [capbank::measure $d $cell]
        foreach {name fmt} {eff_pf %.3f fast_pf %.3f span_pct %.3f tau_ns %.3f tau_ratio %.4f
                            ron_ohm %.1f bank_pf %.3f tau_cm_v %.3f} {
            lappend out [format "c%d_%s = $fmt" $cell $name [dict get $r $name]]
        }
    }
    # printed only once both cells have measured
    puts [join $out "\n"]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {capbank::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
