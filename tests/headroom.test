# Tests of benches/headroom.tcl (smallest vds - vdsat over every device that must be saturated:
# integrator 1's gm_units at the crest, every block of the modulator in its reset state).
# Run: tclsh tests/headroom.test   (exits non-zero on any failure)
# Synthetic tables (written to a temporary folder) with their ngspice listings (mos.txt):
#   crest: three devices at four points, every margin 200 mV but 15.3 mV (u.ma at vout 0) and
#     40 mV (u.mb at vout 0.3); reset: two judged devices (xm.xa.m1 at 25.0 mV, xm.xb.m2 at
#     120 mV) and one device under each exclusion at -500 mV (ignored):
#     min 15.3 (crest), crest 15.3, short 15.3, reset 25.0;
#   the same lines in reverse order: the same figures and the same devices;
#   the reset margin moved under the crest's (5.0 against 15.3) and back: min follows it,
#     in both orders of the lines;
#   a device in triode reads negative (vds 0.074 V, vdsat 0.104 V: -30.0 mV);
#   15.3 mV reads 15.3, not 0.0153 or 15300;
#   fails: a reset device missing from the listing, a listed transistor missing from the table,
#   an exclusion that matches no device, every reset device excluded, a missing file, an empty
#   file, a file of names only, a garbled line (tests/cases/headroom_garbled.txt), a nan, an
#   unexpanded ngspice value ($&vds), vdsat <= 0 on a judged device, a device listed twice,
#   crest points with unequal device lists, no crest point with the outputs shorted, no reset
#   rows, an unknown point name, a missing listing.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches headroom.tcl]
set cases [file join $here cases]
source $script

set tmp [file join [temporaryDirectory] headroom_cases_[pid]]
file mkdir $tmp

# One device name under each exclusion pattern: '*' -> 'xe.m', '[ab]' -> 'a'
proc excluded_devices {} {
    set devs {}
    foreach e $::headroom::exclusions {
        set p [lindex $e 0]
        regsub -all {\[(.)[^\]]*\]} $p {\1} p
        regsub -all {\*} $p {xe.m} p
        lappend devs $p
    }
    return $devs
}
# crest rows {point vin vout device vds vdsat}; every margin 200 mV but the overrides
# (dict "vin vout device" -> {vds vdsat})
proc crest {over} {
    set rows {}
    foreach vin {0.2121 -0.2121} {
        foreach vout {0 0.3} {
            foreach d {u.ma.msky130_fd_pr__pfet_01v8_lvt u.mb.msky130_fd_pr__nfet_01v8 u.mc.msky130_fd_pr__nfet_01v8_lvt} {
                set v {0.300 0.100}
                if {[dict exists $over "$vin $vout $d"]} { set v [dict get $over "$vin $vout $d"] }
                lappend rows [list crest $vin $vout $d {*}$v]
            }
        }
    }
    return $rows
}
# reset rows: judged devices (dict device -> {vds vdsat}) and one device under each exclusion
proc reset {judged} {
    set rows {}
    dict for {d v} $judged { lappend rows [list reset 0 0 $d {*}$v] }
    foreach d [excluded_devices] { lappend rows [list reset 0 0 $d 0.0 0.5] }
    return $rows
}
set judged0 [dict create xm.xa.m1 {0.1250 0.1000} xm.xb.m2 {0.2200 0.1000}]
set crest0 [crest [dict create \
    "0.2121 0 u.ma.msky130_fd_pr__pfet_01v8_lvt" {0.1490 0.1337} \
    "-0.2121 0.3 u.mb.msky130_fd_pr__nfet_01v8" {0.1400 0.1000}]]

# writes NAME (the table) and NAME.mos (its listing: the reset devices, names cut to 21
# characters, six to a line as ngspice prints them, plus the crest fixture's own devices)
proc table {name rows {listed ""}} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts $fh "point vin_v vout_v device vds_v vdsat_v"
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
    if {$listed eq ""} {
        set listed {}
        foreach r $rows { if {[lindex $r 0] eq "reset"} { lappend listed [lindex $r 3] } }
    }
    set names {m.xcore.xgm1a.xm1p.ms m.xloadm.x1.msky130_f}
    foreach d $listed { lappend names [string range "m.$d" 0 20] }
    set fh [open $path.mos w]
    puts $fh " BSIM4v5: Berkeley Short Channel IGFET Model-4"
    for {set i 0} {$i < [llength $names]} {incr i 6} {
        puts $fh "     device [join [lrange $names $i [expr {$i + 5}]] { }]"
        puts $fh "      model [join [lrange $names $i [expr {$i + 5}]] { }]"
        puts $fh "         id 1e-06"
    }
    close $fh
    return $path
}
proc run_table {path} {
    set rows [headroom::read_table $path]
    headroom::check_listing $rows [headroom::read_mos $path.mos]
    return [headroom::measure $rows]
}
proc figs {res} {
    set out {}
    foreach k {min crest short reset} { lappend out [format %.1f [dict get $res $k]] }
    return $out
}
proc worst {res k} { lindex [dict get $res ${k}_row] 3 }
proc run_script {path {mos ""}} {
    if {$mos eq ""} { set mos $path.mos }
    set code [catch {exec tclsh $::script $path $mos 2>@1} out]
    return [list $code $out]
}

test known {crest 15.3 mV at u.ma, reset 25.0 mV at xm.xa.m1, exclusions ignored} -body {
    set res [run_table [table known.txt [concat $crest0 [reset $judged0]]]]
    list {*}[figs $res] [worst $res min] [worst $res reset] [lindex [dict get $res short_row] 2]
} -result {15.3 15.3 15.3 25.0 u.ma.msky130_fd_pr__pfet_01v8_lvt xm.xa.m1 0}

test reversed-order {the same lines in reverse order: the same figures and devices} -body {
    set res [run_table [table rev.txt [lreverse [concat $crest0 [reset $judged0]]]]]
    list {*}[figs $res] [worst $res min] [worst $res reset]
} -result {15.3 15.3 15.3 25.0 u.ma.msky130_fd_pr__pfet_01v8_lvt xm.xa.m1}

test reset-worst {a reset margin of 5.0 mV under the crest's 15.3: min is the reset device's} -body {
    set j [dict create xm.xa.m1 {0.1250 0.1000} xm.xb.m2 {0.1050 0.1000}]
    set res [run_table [table rw.txt [concat $crest0 [reset $j]]]]
    list {*}[figs $res] [worst $res min] [worst $res reset]
} -result {5.0 15.3 15.3 5.0 xm.xb.m2 xm.xb.m2}

test reset-worst-reversed {the same, lines in reverse order} -body {
    set j [dict create xm.xa.m1 {0.1250 0.1000} xm.xb.m2 {0.1050 0.1000}]
    set res [run_table [table rw2.txt [lreverse [concat $crest0 [reset $j]]]]]
    list {*}[figs $res] [worst $res min]
} -result {5.0 15.3 15.3 5.0 xm.xb.m2}

test reset-swapped {the two reset margins swapped between the devices: the other device} -body {
    set j [dict create xm.xa.m1 {0.2200 0.1000} xm.xb.m2 {0.1250 0.1000}]
    set res [run_table [table rs.txt [concat $crest0 [reset $j]]]]
    list [format %.1f [dict get $res reset]] [worst $res reset]
} -result {25.0 xm.xb.m2}

test short-apart {8 mV at vout 0.3, 40 mV at vout 0: crest 8.0, short 40.0} -body {
    set c [crest [dict create \
        "0.2121 0 u.mb.msky130_fd_pr__nfet_01v8" {0.1400 0.1000} \
        "-0.2121 0.3 u.mc.msky130_fd_pr__nfet_01v8_lvt" {0.1080 0.1000}]]
    set res [run_table [table apart.txt [concat $c [reset $judged0]]]]
    list {*}[figs $res] [worst $res crest] [worst $res short]
} -result {8.0 8.0 40.0 25.0 u.mc.msky130_fd_pr__nfet_01v8_lvt u.mb.msky130_fd_pr__nfet_01v8}

test short-apart-swapped {the other order: 8 mV at vout 0, 40 mV at vout 0.3} -body {
    set c [crest [dict create \
        "0.2121 0.3 u.mb.msky130_fd_pr__nfet_01v8" {0.1400 0.1000} \
        "-0.2121 0 u.mc.msky130_fd_pr__nfet_01v8_lvt" {0.1080 0.1000}]]
    set res [run_table [table apart2.txt [concat $c [reset $judged0]]]]
    list {*}[figs $res] [lindex [dict get $res short_row] 1]
} -result {8.0 8.0 8.0 25.0 -0.2121}

test triode {vds 0.074 V against vdsat 0.104 V reads -30.0 mV} -body {
    set j [dict create xm.xa.m1 {0.0740 0.1040} xm.xb.m2 {0.2200 0.1000}]
    set res [run_table [table tri.txt [concat $crest0 [reset $j]]]]
    list [format %.1f [dict get $res reset]] [format %.1f [dict get $res min]]
} -result {-30.0 -30.0}

test script-ok {the script prints the four figures in mV and names the devices} -body {
    lassign [run_script [table ok.txt [concat $crest0 [reset $judged0]]]] code out
    list $code [regexp -line {^headroom_min_mv = 15\.3$} $out] \
        [regexp -line {^headroom_crest_mv = 15\.3$} $out] \
        [regexp -line {^headroom_short_mv = 15\.3$} $out] \
        [regexp -line {^headroom_reset_mv = 25\.0$} $out] \
        [regexp {worst \(min\): u\.ma\.msky130_fd_pr__pfet_01v8_lvt at vin 0\.2121 V, vout 0 V} $out] \
        [regexp {worst \(reset\): xm\.xa\.m1 in the reset state} $out] \
        [regexp {excluded \(1\): xm\.xff\.\*} $out]
} -result {0 1 1 1 1 1 1 1}

test not-listed {a reset device that ngspice does not list fails} -body {
    set rows [concat $crest0 [reset $judged0]]
    set listed {}
    foreach r $rows { if {[lindex $r 0] eq "reset" && [lindex $r 3] ne "xm.xb.m2"} { lappend listed [lindex $r 3] } }
    run_table [table nl.txt $rows $listed]
} -returnCodes error -match glob -result {*ngspice lists 0 transistor(s) named m.xm.xb.m2 under xm, the table 1*}

test not-in-table {a transistor ngspice lists under xm that the table lacks fails} -body {
    set rows [concat $crest0 [reset $judged0]]
    set listed {xm.xc.m3}
    foreach r $rows { if {[lindex $r 0] eq "reset"} { lappend listed [lindex $r 3] } }
    run_table [table nt.txt $rows $listed]
} -returnCodes error -match glob -result {*ngspice lists 1 transistor(s) named m.xm.xc.m3 under xm, the table 0*}

test exclusion-unused {an exclusion that matches no device fails} -body {
    set rows {}
    foreach r [concat $crest0 [reset $judged0]] {
        if {![string match xm.xff.* [lindex $r 3]]} { lappend rows $r }
    }
    run_table [table eu.txt $rows]
} -returnCodes error -match glob -result {*exclusion xm.xff.* matches no device*}

test all-excluded {no judged reset device fails} -body {
    run_table [table ae.txt [concat $crest0 [reset {}]]]
} -returnCodes error -match glob -result {*every reset device is excluded*}

test no-reset {no reset rows fail} -body {
    run_table [table nr.txt $crest0]
} -returnCodes error -match glob -result {*no reset rows*}

test unknown-point {an unknown point name fails} -body {
    set rows [concat $crest0 [reset $judged0] [list {peak 0 0 xm.xz.m9 0.3 0.1}]]
    run_table [table up.txt $rows]
} -returnCodes error -match glob -result {*unknown point peak*}

test dup {a device listed twice fails and prints no figure} -body {
    set rows [concat $crest0 [reset $judged0]]
    lappend rows [lindex $rows 0]
    lassign [run_script [table dup.txt $rows]] code out
    list $code [regexp { = } $out] [regexp {listed twice} $out]
} -result {1 0 1}

test dup-reset {a reset device listed twice fails} -body {
    set rows [concat $crest0 [reset $judged0] [list {reset 0 0 xm.xa.m1 0.3 0.1}]]
    run_table [table dupr.txt $rows]
} -returnCodes error -match glob -result {*listed twice*}

test unequal-sets {a crest point missing one device fails} -body {
    run_table [table uneq.txt [concat [lrange $crest0 1 end] [reset $judged0]]]
} -returnCodes error -match glob -result {*other devices*}

test no-short {no crest point with the outputs shorted fails} -body {
    set rows {}
    foreach r $crest0 { if {[lindex $r 2] != 0} { lappend rows $r } }
    run_table [table noshort.txt [concat $rows [reset $judged0]]]
} -returnCodes error -match glob -result {*no point with the outputs shorted*}

test vdsat-zero {a judged vdsat of 0 fails} -body {
    set j [dict create xm.xa.m1 {0.1250 0} xm.xb.m2 {0.2200 0.1000}]
    run_table [table vz.txt [concat $crest0 [reset $j]]]
} -returnCodes error -match glob -result {*not positive*}

test unexpanded {an unexpanded ngspice value fails} -body {
    set j [dict create xm.xa.m1 {{$&vds} 0.1} xm.xb.m2 {0.2200 0.1000}]
    lassign [run_script [table unexp.txt [concat $crest0 [reset $j]]]] code out
    list $code [regexp {not numeric} $out]
} -result {1 1}

test nan {a nan fails} -body {
    set j [dict create xm.xa.m1 {nan 0.1} xm.xb.m2 {0.2200 0.1000}]
    lassign [run_script [table nan.txt [concat $crest0 [reset $j]]]] code out
    list $code [regexp {not numeric} $out]
} -result {1 1}

test missing {a missing file fails} -body {
    lassign [run_script [file join $tmp no_such_file.txt] [file join $tmp no_such_file.mos]] code out
    list $code [regexp {no such file} $out]
} -result {1 1}

test missing-listing {a missing listing fails} -body {
    set p [table ml.txt [concat $crest0 [reset $judged0]]]
    lassign [run_script $p [file join $tmp no_such.mos]] code out
    list $code [regexp {no such file} $out]
} -result {1 1}

test empty {an empty file fails} -body {
    set p [file join $tmp empty.txt]
    close [open $p w]
    lassign [run_script $p [file join $tmp known.txt.mos]] code out
    list $code [regexp {no data} $out]
} -result {1 1}

test header-only {a file of names only fails} -body {
    lassign [run_script [table header.txt {}] [file join $tmp known.txt.mos]] code out
    list $code [regexp {no data} $out]
} -result {1 1}

test garbled {a line of four fields fails} -body {
    lassign [run_script [file join $cases headroom_garbled.txt] [file join $tmp known.txt.mos]] code out
    list $code [regexp {4 fields} $out]
} -result {1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
