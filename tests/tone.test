# Tests of the tone record's measure (benches/tone.tcl): the bits of clocks 33 to 4128 of a
# mod_tone waveform, Hann-window SNDR and HD3 at OSR 64.
# Run: tclsh tests/tone.test   (exits non-zero on a failure)
#
# Synthetic waveforms (written to a temporary folder) like the deck's, made as
# tests/sinc2_mean.test makes them: clock period 1, rst_n rising at 0.7, bs moving 0.05 after
# each falling edge to the bit of the next rising edge.
#   square: bit k (k = 1.. after the release) = sign of sin(2 pi 7 (k - 33) / 4096) over clocks
#     33 to 4128, the first 32 clocks +1 and 40 clocks after the window -1: the square wave's
#     third harmonic is a third of its fundamental, -9.542 dBc, and the only thing in band
#     besides rounding (the fifth lies at bin 35, above the band's 32), so SNDR 9.5 dB within
#     0.3 dB; its fundamental is 4/pi: +2.10 dBFS. A factor of 2 in amplitude, power or bin
#     moves one of these by 3 dB or more.
#   marked: clock 33 alone -1 among clocks 1 to 40: the window's first bit is clock 33's.
#   short: 4127 clocks fail; read at bin 14 the record fails (its largest bin is 7); a garbled
#   line, a missing file and a swapped bs (high at rising edges, low at falling) fail, also
#   through the script's exit status.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches tone.tcl]
source $script
set tmp [makeDirectory tone_tmp_[pid]]

proc wave {name bits {mode normal}} {
    global tmp
    set path [file join $tmp $name]
    set f [open $path w]
    set n [llength $bits]
    set dt 0.025
    set vdd 1.8
    for {set j 0} {$j <= round(($n + 0.4) / $dt)} {incr j} {
        set t [expr {$j * $dt}]
        set ph [expr {$t - floor($t)}]
        if {$ph < 0.05} { set c [expr {$ph / 0.05}] } elseif {$ph < 0.5} { set c 1.0 } elseif {$ph < 0.55} { set c [expr {1.0 - ($ph - 0.5) / 0.05}] } else { set c 0.0 }
        set r [expr {$t < 0.7 ? 0.0 : ($t < 0.75 ? ($t - 0.7) / 0.05 : 1.0)}]
        if {$mode eq "swapped"} {
            set b [expr {($ph >= 0.75 || $ph < 0.25) ? 1.0 : 0.0}]
        } else {
            set k [expr {int(floor($t + 0.45))}]
            set b [expr {($k >= 1 && $k <= $n && [lindex $bits [expr {$k - 1}]] > 0) ? 1.0 : 0.0}]
        }
        puts $f [format "%.6e %.6e %.6e %.6e" $t [expr {$c * $vdd}] [expr {$b * $vdd}] [expr {$r * $vdd}]]
    }
    close $f
    return $path
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

set pi [expr {acos(-1)}]
set sq [lrepeat 32 1]
for {set i 0} {$i < 4096} {incr i} {
    set s [expr {sin(2 * $pi * 7 * ($i + 0.5) / 4096)}]
    lappend sq [expr {$s >= 0 ? 1 : -1}]
}
lappend sq {*}[lrepeat 40 -1]
set square [wave square.txt $sq]

test tone-hd3 {a square wave's third harmonic: -9.542 dBc} -body {
    lassign [tone::measure $square 7 64] s h
    near $h -9.542 0.1
} -result 1
test tone-sndr {the square wave's SNDR: its third harmonic alone, 9.5 dB} -body {
    lassign [tone::measure $square 7 64] s h
    near $s 9.54 0.3
} -result 1
test tone-sig {the square wave's fundamental, 4/pi: +2.10 dBFS} -body {
    lassign [tone::measure $square 7 64] s h sig
    near $sig 2.10 0.1
} -result 1
test tone-script {the script prints the known answer} -body {
    set out [exec tclsh $script $square -bin 7 -osr 64]
    regexp {hd3_dbc = (\S+)} $out -> h
    near $h -9.542 0.1
} -result 1
test tone-window-first {the window's first bit is clock 33's} -body {
    set b [lrepeat 4200 1]
    lset b 32 -1
    set w [tone::window [sinc2::read_rows [wave marked.txt $b]]]
    list [llength $w] [lindex $w 0] [lindex $w 1] [lsearch -all $w -1]
} -result {4096 -1 1 0}
test tone-short {4127 clocks fail} -body {
    tone::measure [wave short.txt [lrange $sq 0 4126]] 7 64
} -returnCodes error -match glob -result {*only 4127 clocks*}
test tone-wrong-bin {read at bin 14, the record fails: its largest bin is 7} -body {
    tone::measure $square 14 64
} -returnCodes error -match glob -result {*largest bin is 7*}
test tone-swapped {bs high at each rising edge and low at each falling edge fails} -body {
    tone::measure [wave swapped.txt $sq swapped] 7 64
} -returnCodes error -match glob -result {*bs moved*}
test tone-missing {a missing file fails} -body {
    tone::measure [file join $tmp none.txt] 7 64
} -returnCodes error -match glob -result {*no such file*}
test tone-garbled {a garbled line fails, also through the exit status} -body {
    set f [open $square r]; set lines [split [read $f] "\n"]; close $f
    lset lines 5000 "1.0e-3 0.9x 0.0 1.8"
    set g [open [file join $tmp garbled.txt] w]; puts -nonewline $g [join $lines "\n"]; close $g
    set rc [catch {exec tclsh $script [file join $tmp garbled.txt]} out]
    list $rc [string match *sndr_db* $out]
} -result {1 0}

file delete -force $tmp
cleanupTests
if {$::tcltest::numTests(Failed) > 0} { exit 1 }
