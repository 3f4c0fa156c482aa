# Start-up time and final bias current of the bias_startup bench.
#
# Reads start.txt (columns: time in s, supply in V, bias current in A; an optional header
# line of names) from $SIGNOFF_DIR, or from the file named as the first argument, and prints
#   start_us = time from the supply reaching 90 % of its final value until the current
#              stays within 5 % of its final value (0 if that happened earlier)
#   ibias_ua = the current at the end of the run
# It exits non-zero on a missing or garbled file and on a run too short to decide: the
# supply must sit within 2 % of its final value, and the current within its band, for the
# last max(10 us, a quarter of the time after the 90 % point) of the run.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval start_time {}

# Returns a list of three lists: times, supply, current.
proc start_time::read_trace {path} {
    set t {}; set v {}; set i {}
    foreach row [wrdata::rows $path 3 start_time lines] n $lines {
        lassign $row a b c
        if {[llength $t] > 0 && $a <= [lindex $t end]} {
            error "start_time: time does not increase at line $n of $path"
        }
        lappend t $a; lappend v $b; lappend i $c
    }
    if {[llength $t] < 10} {
        error "start_time: $path holds [llength $t] samples, too few"
    }
    return [list $t $v $i]
}

# Returns {start_us ibias_ua} for the three lists.
proc start_time::measure {t v i} {
    set t90 [start_time::supply_t90 $t $v]
    set ifin [lindex $i end]
    # band: 5 % of the final current, at least 1 nA (a bias that never started reads ~0)
    set band [expr {max(0.05 * abs($ifin), 1e-9)}]
    set tin [start_time::settle_in $t $i $band]
    start_time::check_hold $t $tin $t90 "the current"
    set start [expr {$tin - $t90}]
    if {$start < 0} { set start 0.0 }
    return [list [expr {$start * 1e6}] [expr {$ifin * 1e6}]]
}

# Shared by the start-up measures (bias_startup here, tune_startup in tune_start.tcl).
# The first time the supply v reaches 90 % of its final value (interpolated); fails unless the
# supply sits within 2 % of its final value for the last 10 us at least.
proc start_time::supply_t90 {t v} {
    set n [llength $t]
    set tend [lindex $t end]
    set vfin [lindex $v end]
    if {$vfin <= 0} {
        error "start_time: the supply ends at $vfin V"
    }
    set t90 ""
    for {set k 0} {$k < $n} {incr k} {
        if {[lindex $v $k] >= 0.9 * $vfin} {
            if {$k == 0} {
                set t90 [lindex $t 0]
            } else {
                set t90 [start_time::cross $t $v [expr {$k - 1}] [expr {0.9 * $vfin}]]
            }
            break
        }
    }
    set vlast ""
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $v $k] - $vfin) > 0.02 * $vfin} {
            set vlast [lindex $t [expr {$k + 1}]]
            break
        }
    }
    if {$vlast eq ""} { set vlast [lindex $t 0] }
    if {$tend - $vlast < 10e-6} {
        error "start_time: the supply is still moving [format %.3g [expr {($tend - $vlast) * 1e6}]] us before the end"
    }
    return $t90
}

# The time at which series y enters, for good, the band of +-band around its final value
# (interpolated between the samples; the first time if it never leaves it).
proc start_time::settle_in {t y band} {
    set n [llength $t]
    set yfin [lindex $y end]
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        set d [expr {abs([lindex $y $k] - $yfin)}]
        if {$d > $band} {
            set d0 $d
            set d1 [expr {abs([lindex $y [expr {$k + 1}]] - $yfin)}]
            set t0 [lindex $t $k]
            set t1 [lindex $t [expr {$k + 1}]]
            return [expr {$t0 + ($t1 - $t0) * ($d0 - $band) / ($d0 - $d1)}]
        }
    }
    return [lindex $t 0]
}

# Fails unless a signal that settled at tin holds its final value for the last
# max(10 us, a quarter of the time after the 90 % point) of the run.
proc start_time::check_hold {t tin t90 what} {
    set tend [lindex $t end]
    set hold [expr {max(10e-6, 0.25 * ($tend - $t90))}]
    if {$tend - $tin < $hold} {
        error "start_time: $what holds its final value only [format %.3g [expr {($tend - $tin) * 1e6}]] us before the end (needs [format %.3g [expr {$hold * 1e6}]] us): it does not settle, or the run is too short"
    }
}

# time where series y crosses level between samples k and k+1
proc start_time::cross {t y k level} {
    set t0 [lindex $t $k]; set t1 [lindex $t [expr {$k + 1}]]
    set y0 [lindex $y $k]; set y1 [lindex $y [expr {$k + 1}]]
    if {$y1 == $y0} { return $t1 }
    return [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
}

proc start_time::main {argv} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) start.txt]
    } else {
        error "start_time: no file named and SIGNOFF_DIR unset"
    }
    lassign [start_time::read_trace $path] t v i
    lassign [start_time::measure $t $v $i] s ib
    puts [format "start_us = %.4g" $s]
    puts [format "ibias_ua = %.4g" $ib]
}

if {[info exists ::argv0] && [file tail $::argv0] eq "start_time.tcl"} {
    if {[catch {start_time::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
}
