# Power-up time of the tuning loop and the DAC reference (tune_startup bench, DR-17).
#
# Reads tstart.txt (columns: time in s, supply in V, vtune in V, the DAC reference's copy
# output v(m1c,m2c) in V, the tuning lock ratio (v(m1)-v(m2))/vt, the DAC reference's lock
# ratio v(m1c,m2c)/vd; an optional header line of names) from $SIGNOFF_DIR, or from the file
# named as the first argument, and prints
#   settle_us = time from the supply reaching 90 % of its final value until vtune and the
#               copy output both stay within 1 % of their final values (0 if earlier): the
#               later of the two
#   vtune_v, vdref_v = their final values
# It exits non-zero on a missing or garbled file, on a run too short to decide (the supply
# settled for the last 10 us, and each signal in its band for the last max(10 us, a quarter
# of the time after the 90 % point): the rules of start_time.tcl, whose procedures it uses),
# and when a loop ends out of lock (a lock ratio more than 5 % from 1): a loop stuck in a
# false state settles too, and must not read as a fast start.

source [file join [file dirname [file normalize [info script]]] start_time.tcl]

namespace eval tune_start {}

# Returns a list of six lists: times, supply, vtune, vdref, tuning lock, DAC-reference lock.
proc tune_start::read_trace {path} {
    set cols {{} {} {} {} {} {}}
    set last ""
    foreach row [wrdata::rows $path 6 tune_start lines] n $lines {
        set a [lindex $row 0]
        if {$last ne "" && $a <= $last} {
            error "tune_start: time does not increase at line $n of $path"
        }
        set last $a
        for {set c 0} {$c < 6} {incr c} {
            lset cols $c [concat [lindex $cols $c] [list [lindex $row $c]]]
        }
    }
    if {[llength [lindex $cols 0]] < 10} {
        error "tune_start: $path holds [llength [lindex $cols 0]] samples, too few"
    }
    return $cols
}

# Returns {settle_us vtune_v vdref_v}.
proc tune_start::measure {t v vt vd lt ld} {
    foreach {name r} [list "the tuning loop" [lindex $lt end] "the DAC reference" [lindex $ld end]] {
        if {abs($r - 1.0) > 0.05} {
            error "tune_start: $name ends out of lock (ratio [format %.4g $r] against 1)"
        }
    }
    set t90 [start_time::supply_t90 $t $v]
    set latest ""
    foreach {name y} [list vtune $vt "the DAC reference" $vd] {
        set band [expr {0.01 * abs([lindex $y end])}]
        set tin [start_time::settle_in $t $y $band]
        start_time::check_hold $t $tin $t90 $name
        if {$latest eq "" || $tin > $latest} { set latest $tin }
    }
    set s [expr {$latest - $t90}]
    if {$s < 0} { set s 0.0 }
    return [list [expr {$s * 1e6}] [lindex $vt end] [lindex $vd end]]
}

proc tune_start::main {argv} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) tstart.txt]
    } else {
        error "tune_start: no file named and SIGNOFF_DIR unset"
    }
    lassign [tune_start::read_trace $path] t v vt vd lt ld
    lassign [tune_start::measure $t $v $vt $vd $lt $ld] s a b
    puts [format "settle_us = %.4g" $s]
    puts [format "vtune_v = %.4g" $a]
    puts [format "vdref_v = %.4g" $b]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "tune_start.tcl"} {
    if {[catch {tune_start::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
