# Tests of benches/headroom.tcl (smallest vds - vdsat over integrator 1's gm_unit devices).
# Run: tclsh tests/headroom.test   (exits non-zero on any failure)
# Synthetic tables (written to a temporary folder), three devices at four points:
#   margins 15.3 mV (u.ma at vout 0) and 40 mV (u.mb at vout 0.3): min 15.3, short 15.3;
#   the same lines in reverse order give the same answer and the same device;
#   with 40 mV moved to vout 0 and 8 mV at vout 0.3: min 8.0, short 40.0 (each picks its own);
#   a device in triode (vds < vdsat) reads negative, a reversed one (vds < 0) more so;
#   a 15.3 mV margin reads 15.3, not 0.0153 or 15300;
#   a missing file, an empty file, a file of names only, a garbled line
#   (tests/cases/headroom_garbled.txt), a nan, an unexpanded ngspice value ($&vds),
#   vdsat <= 0, a device listed twice, points with unequal device lists and no point with the
#   outputs shorted fail.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root benches headroom.tcl]
set cases [file join $here cases]
source $script

set tmp [file join [temporaryDirectory] headroom_cases_[pid]]
file mkdir $tmp

# rows: list of {vin vout device vds vdsat}; written after a line of names
proc table {name rows} {
    set path [file join $::tmp $name]
    set fh [open $path w]
    puts $fh "vin_v vout_v device vds_v vdsat_v"
    foreach r $rows { puts $fh [join $r " "] }
    close $fh
    return $path
}
# four points, devices u.ma, u.mb, u.mc; every margin 200 mV but the overrides
# (dict "vin vout device" -> {vds vdsat})
proc grid {over} {
    set rows {}
    foreach vin {0.2121 -0.2121} {
        foreach vout {0 0.3} {
            foreach d {u.ma.msky130_fd_pr__pfet_01v8_lvt u.mb.msky130_fd_pr__nfet_01v8 u.mc.msky130_fd_pr__nfet_01v8_lvt} {
                set v {0.300 0.100}
                if {[dict exists $over "$vin $vout $d"]} { set v [dict get $over "$vin $vout $d"] }
                lappend rows [list $vin $vout $d {*}$v]
            }
        }
    }
    return $rows
}
proc run_table {path} {
    return [headroom::measure [headroom::read_table $path]]
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc run_script {path} {
    set code [catch {exec tclsh $::script $path 2>@1} out]
    return [list $code $out]
}
set base [grid [dict create \
    "0.2121 0 u.ma.msky130_fd_pr__pfet_01v8_lvt" {0.1490 0.1337} \
    "-0.2121 0.3 u.mb.msky130_fd_pr__nfet_01v8" {0.1400 0.1000}]]

test known {margins 15.3 and 40 mV: min 15.3 at u.ma, short 15.3} -body {
    lassign [run_table [table known.txt $base]] min short worst
    list [near $min 15.3 0.01] [near $short 15.3 0.01] [lindex $worst 2] [lindex $worst 1]
} -result {1 1 u.ma.msky130_fd_pr__pfet_01v8_lvt 0}

test reversed-order {the same lines in reverse order: the same answer} -body {
    lassign [run_table [table rev.txt [lreverse $base]]] min short worst
    list [near $min 15.3 0.01] [near $short 15.3 0.01] [lindex $worst 2]
} -result {1 1 u.ma.msky130_fd_pr__pfet_01v8_lvt}

test short-apart {8 mV at vout 0.3, 40 mV at vout 0: min 8.0, short 40.0} -body {
    set rows [grid [dict create \
        "0.2121 0 u.mb.msky130_fd_pr__nfet_01v8" {0.1400 0.1000} \
        "-0.2121 0.3 u.mc.msky130_fd_pr__nfet_01v8_lvt" {0.1080 0.1000}]]
    lassign [run_table [table apart.txt $rows]] min short worst
    list [near $min 8.0 0.01] [near $short 40.0 0.01] [lindex $worst 2]
} -result {1 1 u.mc.msky130_fd_pr__nfet_01v8_lvt}

test short-apart-swapped {the other order: 8 mV at vout 0, 40 mV at vout 0.3} -body {
    set rows [grid [dict create \
        "0.2121 0.3 u.mb.msky130_fd_pr__nfet_01v8" {0.1400 0.1000} \
        "-0.2121 0 u.mc.msky130_fd_pr__nfet_01v8_lvt" {0.1080 0.1000}]]
    lassign [run_table [table apart2.txt $rows]] min short worst
    list [near $min 8.0 0.01] [near $short 8.0 0.01] [lindex $worst 0]
} -result {1 1 -0.2121}

test triode {vds 0.074 V against vdsat 0.104 V reads -30 mV} -body {
    set rows [grid [dict create "0.2121 0 u.ma.msky130_fd_pr__pfet_01v8_lvt" {0.0740 0.1040}]]
    lassign [run_table [table tri.txt $rows]] min short worst
    list [near $min -30.0 0.01] [near $short -30.0 0.01]
} -result {1 1}

test reversed-device {a device with vds -0.05 V reads -150 mV} -body {
    set rows [grid [dict create "0.2121 0.3 u.mc.msky130_fd_pr__nfet_01v8_lvt" {-0.0500 0.1000}]]
    lassign [run_table [table revd.txt $rows]] min short worst
    near $min -150.0 0.01
} -result 1

test script-ok {the script prints both figures in mV and names the device} -body {
    lassign [run_script [table ok.txt $base]] code out
    list $code [regexp -line {^headroom_min_mv = 15\.3$} $out] \
        [regexp -line {^headroom_short_mv = 15\.3$} $out] \
        [regexp {worst device: u\.ma\.msky130_fd_pr__pfet_01v8_lvt at vin 0\.2121 V, vout 0 V} $out]
} -result {0 1 1 1}

test script-fail-quiet {a failing table prints no figure} -body {
    lassign [run_script [table dup0.txt [concat $base [list [lindex $base 0]]]]] code out
    list $code [regexp { = } $out] [regexp {listed twice} $out]
} -result {1 0 1}

test unequal-sets {a point missing one device fails} -body {
    run_table [table uneq.txt [lrange $base 1 end]]
} -returnCodes error -match glob -result {*other devices*}

test no-short {no point with the outputs shorted fails} -body {
    set rows {}
    foreach r $base { if {[lindex $r 1] != 0} { lappend rows $r } }
    run_table [table noshort.txt $rows]
} -returnCodes error -match glob -result {*no point with the outputs shorted*}

test vdsat-zero {a vdsat of 0 fails} -body {
    set rows [grid [dict create "0.2121 0 u.ma.msky130_fd_pr__pfet_01v8_lvt" {0.1490 0}]]
    run_table [table vz.txt $rows]
} -returnCodes error -match glob -result {*not positive*}

test unexpanded {an unexpanded ngspice value fails} -body {
    set rows [grid [dict create "0.2121 0 u.ma.msky130_fd_pr__pfet_01v8_lvt" {{$&vds} 0.1}]]
    lassign [run_script [table unexp.txt $rows]] code out
    list $code [regexp {not numeric} $out]
} -result {1 1}

test missing {a missing file fails} -body {
    lassign [run_script [file join $tmp no_such_file.txt]] code out
    list $code [regexp {no such file} $out]
} -result {1 1}

test empty {an empty file fails} -body {
    set p [file join $tmp empty.txt]
    close [open $p w]
    lassign [run_script $p] code out
    list $code [regexp {no data} $out]
} -result {1 1}

test header-only {a file of names only fails} -body {
    lassign [run_script [table header.txt {}]] code out
    list $code [regexp {no data} $out]
} -result {1 1}

test garbled {a line of four fields fails} -body {
    lassign [run_script [file join $cases headroom_garbled.txt]] code out
    list $code [regexp {4 fields} $out]
} -result {1 1}

test nan {a nan fails} -body {
    set rows [grid [dict create "0.2121 0 u.ma.msky130_fd_pr__pfet_01v8_lvt" {nan 0.1}]]
    lassign [run_script [table nan.txt $rows]] code out
    list $code [regexp {not numeric} $out]
} -result {1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
