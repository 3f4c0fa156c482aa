# Unity-gain crossing of a complex response, shared by benches/pm.tcl (loop gain) and
# benches/fu_drift.tcl (integrator response).
#
# unity::crossing ROWS COL
#   ROWS: rows of numbers, frequency first; the response's real part is column COL, its
#   imaginary part COL + 1. Returns {fu phase_at_fu phase_at_first_row}: the frequency where
#   |h| first falls through 1, interpolated in log frequency and log magnitude, and the phase
#   (degrees) unwrapped from the first row and interpolated at fu.
#   Errors: a frequency that is not positive, frequencies that do not rise, |h| <= 1 already
#   at the first row, |h| never falling to 1.

namespace eval unity {}

proc unity::crossing {rows col} {
    set pi [expr {acos(-1.0)}]
    set prevf ""
    foreach r $rows {
        set f [lindex $r 0]
        set re [lindex $r $col]
        set im [lindex $r [expr {$col + 1}]]
        if {$f <= 0} { error "frequency $f is not positive" }
        if {$prevf ne "" && $f <= $prevf} { error "frequencies do not rise at $f" }
        set mag [expr {hypot($re, $im)}]
        set ph [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$prevf eq ""} {
            if {$mag <= 1.0} { error "|h| = [format %.3g $mag] <= 1 at the lowest frequency $f Hz: no unity-gain crossing in the sweep" }
            set ph0 $ph
        } else {
            while {$ph - $prevp > 180.0} { set ph [expr {$ph - 360.0}] }
            while {$ph - $prevp < -180.0} { set ph [expr {$ph + 360.0}] }
            if {$mag <= 1.0} {
                set x0 [expr {log10($prevf)}]
                set x1 [expr {log10($f)}]
                set y0 [expr {log10($prevm)}]
                set y1 [expr {log10($mag)}]
                set t [expr {$y1 == $y0 ? 0.0 : (0.0 - $y0) / ($y1 - $y0)}]
                set fu [expr {pow(10.0, $x0 + $t * ($x1 - $x0))}]
                set phu [expr {$prevp + $t * ($ph - $prevp)}]
                return [list $fu $phu $ph0]
            }
        }
        set prevf $f
        set prevm $mag
        set prevp $ph
    }
    error "|h| never falls to 1: no unity-gain crossing up to $prevf Hz"
}
