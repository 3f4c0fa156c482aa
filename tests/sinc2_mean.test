# Tests of the sinc2-weighted mean of mod_dc (benches/sinc2_mean.tcl).
# Run: tclsh tests/sinc2_mean.test (exit 1 on any failure).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. benches sinc2_mean.tcl]
source $script
set tmp [makeDirectory sinc2_tmp]

# A waveform file like the deck's: clock period 1, rising edges at integer times, rst_n rising
# at 0.7, bs moving 0.05 after each falling edge to the bit of the next rising edge. bits(k),
# k = 1.., is what bs holds at rising edge k after the release. mode "swapped" makes bs high at
# every rising edge and low at every falling edge, whatever the bits. mode "glitch" adds, to
# the normal waveform, a pulse of bs from rising edge 100 to the falling edge after it (the
# flip-flop moving at the wrong edge); mode "late" moves bs 0.3 of a period after each
# falling edge instead of 0.05.
proc wave {name bits {mode normal} {vdd 1.8}} {
    global tmp
    set path [file join $tmp $name]
    set f [open $path w]
    set n [llength $bits]
    set dt 0.025
    for {set j 0} {$j <= round(($n + 0.4) / $dt)} {incr j} {
        set t [expr {$j * $dt}]
        set ph [expr {$t - floor($t)}]
        # trapezoid clock, 0.05 edges, high from 0 to 0.5
        if {$ph < 0.05} { set c [expr {$ph / 0.05}] } elseif {$ph < 0.5} { set c 1.0 } elseif {$ph < 0.55} { set c [expr {1.0 - ($ph - 0.5) / 0.05}] } else { set c 0.0 }
        set r [expr {$t < 0.7 ? 0.0 : ($t < 0.75 ? ($t - 0.7) / 0.05 : 1.0)}]
        if {$mode eq "swapped"} {
            # high from 0.75 of a period to 0.25 of the next: high at rising edges, low at falling
            set b [expr {($ph >= 0.75 || $ph < 0.25) ? 1.0 : 0.0}]
        } else {
            # the bit of the next rising edge k = ceil(t - 0.55)... held from k - 0.45 to k + 0.55
            set lag [expr {$mode eq "late" ? 0.3 : 0.05}]
            set k [expr {int(floor($t + 0.5 - $lag))}]
            set b [expr {($k >= 1 && $k <= $n && [lindex $bits [expr {$k - 1}]] > 0) ? 1.0 : 0.0}]
            if {$mode eq "glitch" && $t >= 100.0 && $t < 100.55} { set b [expr {1.0 - $b}] }
        }
        puts $f [format "%.6e %.6e %.6e %.6e" $t [expr {$c * $vdd}] [expr {$b * $vdd}] [expr {$r * $vdd}]]
    }
    close $f
    return $path
}
proc ones {n v} { lrepeat $n $v }
proc run_script {args} {
    global script
    set rc [catch {exec tclsh $script {*}$args 2>@1} out]
    list $rc $out
}

test all-high {every bit +1 gives +1} -body {
    format %.6f [sinc2::mean [sinc2::bits [sinc2::read_rows [wave a.txt [ones 170 1]]]]]
} -result 1.000000
test all-low {every bit -1 gives -1 (sign)} -body {
    format %.6f [sinc2::mean [sinc2::bits [sinc2::read_rows [wave b.txt [ones 170 -1]]]]]
} -result -1.000000
test middle-two {the two middle clocks (weight 64 each) at -1: 1 - 256/4160} -body {
    set bits [ones 170 1]
    lset bits [expr {32 + 63}] -1
    lset bits [expr {32 + 64}] -1
    format %.6f [sinc2::mean [sinc2::bits [sinc2::read_rows [wave c.txt $bits]]]]
} -result [format %.6f [expr {1.0 - 256.0 / 4160.0}]]
test first-of-window {clock 33 (weight 1) at -1: 1 - 2/4160; an off-by-one start reads 1 or 1 - 4/4160} -body {
    set bits [ones 170 1]
    lset bits 32 -1
    format %.7f [sinc2::mean [sinc2::bits [sinc2::read_rows [wave d.txt $bits]]]]
} -result [format %.7f [expr {1.0 - 2.0 / 4160.0}]]
test settling-ignored {clocks 1 to 32 and 161 on do not count} -body {
    set bits [concat [ones 32 -1] [ones 128 1] [ones 10 -1]]
    format %.6f [sinc2::mean [sinc2::bits [sinc2::read_rows [wave e.txt $bits]]]]
} -result 1.000000
test half-and-half {first 64 window clocks +1, last 64 -1: symmetric weights give 0} -body {
    set bits [concat [ones 32 1] [ones 64 1] [ones 64 -1] [ones 10 1]]
    format %.6f [sinc2::mean [sinc2::bits [sinc2::read_rows [wave f.txt $bits]]]]
} -result 0.000000
test quarter {a +0.4 FS-like pattern: 7 of 10 high gives a mean near 0.4, not 0.2 or 0.8} -body {
    set bits {}
    for {set k 0} {$k < 170} {incr k} { lappend bits [expr {($k % 10) < 7 ? 1 : -1}] }
    set m [sinc2::mean [sinc2::bits [sinc2::read_rows [wave g.txt $bits]]]]
    expr {abs($m - 0.4) < 0.02}
} -result 1
test rising-edge {bs high at rising edges and low at falling edges reads +1 (a falling-edge reader gets -1)} -body {
    format %.6f [sinc2::mean [sinc2::bits [sinc2::read_rows [wave h.txt [ones 170 1] swapped]]]]
} -result 1.000000
test low-supply {a 1.62 V run reads the same} -body {
    format %.6f [sinc2::mean [sinc2::bits [sinc2::read_rows [wave i.txt [ones 170 -1] normal 1.62]]]]
} -result -1.000000
test too-short {159 clocks after the release fail} -body {
    run_script [wave j.txt [ones 159 1]]
} -match glob -result {1 *clocks after the release*}
test missing-file {a missing file fails} -body {
    run_script [file join $tmp nothing.txt]
} -match glob -result {1 *no such file*}
test garbled {a non-numeric field fails} -body {
    run_script [file join $here cases sinc2_garbled.txt]
} -match glob -result {1 *not numeric*}
test three-columns {a file with three columns fails} -body {
    run_script [file join $here cases sinc2_three_columns.txt]
} -match glob -result {1 *not 4*}
test glitch {bs moving at a rising clock edge fails (a glitch of the retiming)} -body {
    run_script [wave l.txt [ones 170 -1] glitch]
} -match glob -result {1 *not within a tenth of a period after a falling clock edge*}
test late {bs moving 0.3 of a period after each falling edge fails} -body {
    set bits {}
    for {set k 0} {$k < 170} {incr k} { lappend bits [expr {$k % 2 ? 1 : -1}] }
    run_script [wave m.txt $bits late]
} -match glob -result {1 *not within a tenth*}
test swapped-script {the swapped waveform (bs moving at quarter periods) fails in the script} -body {
    run_script [wave n.txt [ones 170 1] swapped]
} -match glob -result {1 *not within a tenth*}
test edges-count {a normal alternating stream: every move is counted and accepted} -body {
    set bits {}
    for {set k 0} {$k < 170} {incr k} { lappend bits [expr {$k % 2 ? 1 : -1}] }
    sinc2::edges [sinc2::read_rows [wave o.txt $bits]]
} -result 169
test script-prints {the script prints the figure line} -body {
    run_script [wave k.txt [ones 170 1]]
} -result {0 {mean = 1.00000}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
