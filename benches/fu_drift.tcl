# Unity-gain frequencies of integrator 1 and integrator 2 over temperature, and their drift.
#
# Usage: tclsh benches/fu_drift.tcl [DIR]
#   DIR (default $SIGNOFF_DIR, else the current folder) holds one file per temperature,
#   fu_tT.txt for T = -40 -15 10 27 50 80 105 (C), as benches/tune_temp.sp writes them with
#   `wrdata` under `set wr_singlescale`: an optional first line of column names, then one line
#   per frequency, eleven numbers: frequency, then real and imaginary parts of h1, h2, th,
#   cm1, cm2. h1 = v(o1p,o1n)/v(i1p,i1n), h2 = v(c2p,c2n)/v(i2p,i2n); th is the deck's
#   thermometer, 1 + 1e-3 (T - 27); cm1, cm2 are integrator 1's and 2's output common mode
#   less vcm at the operating point, in mV (th, cm1 and cm2 are constant over frequency).
# For each file: fu1 and fu2, where |h1| and |h2| first fall through 1, interpolated in log
#   frequency and log magnitude; the phase there must be an integrator's (-90 +- 45 degrees:
#   a swapped sign reads +90).
# Prints fu1_khz_tT and fu2_khz_tT per temperature (T written m40 for -40), cm1_off_mv and
#   cm2_off_mv (the largest |cm| over the seven), then fu1_drift_pct = 100 (max - min) / mean
#   of the seven fu1, and fu2_drift_pct likewise.
# Exits 1, with the reason on stderr, when a temperature's file is missing or garbled (a line
#   that is not eleven finite numbers, fewer than two rows), frequencies do not rise, |h| <= 1
#   already at the lowest frequency or never reaching 1, the phase at fu is not an
#   integrator's, the thermometer does not read the file's temperature within 0.5 C, or an
#   output common mode is more than 50 mV off vcm (the integrator has left its operating
#   point: a cmfb out of range or a railed node; a third of integrator 1's 0.15 V swing a side).

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] unity.tcl]

namespace eval fu {
    variable temps {-40 -15 10 27 50 80 105}
    variable ncol 11
    variable cm_max_mv 50.0
}

# Rows {f h1re h1im h2re h2im thre thim cm1re cm1im cm2re cm2im} of a wrdata file; any line
# that is not eleven finite numbers is an error (the first line may be a header of names).
proc fu::read_rows {path} {
    variable ncol
    set rows [wrdata::rows $path $ncol ""]
    if {[llength $rows] < 2} { error "$path holds [llength $rows] data rows, fewer than 2" }
    return $rows
}

# Unity-gain frequency of one complex column pair (column index of the real part) of rows;
# frequencies must rise, |h| > 1 at the first row, and the phase at fu within -90 +- 45 deg.
proc fu::crossing {rows col} {
    lassign [unity::crossing $rows $col] fu phu
    # fold into (-180, 180]
    set phu [expr {$phu - 360.0 * round($phu / 360.0)}]
    if {abs($phu + 90.0) > 45.0} {
        error "phase at fu ([format %.4g $fu] Hz) is [format %.1f $phu] degrees, not an integrator's -90 (sign or wiring)"
    }
    return $fu
}

# The thermometer column must read temp (C) on every row within 0.5 C.
proc fu::check_temp {rows temp} {
    foreach r $rows {
        set t [expr {27.0 + ([lindex $r 5] - 1.0) / 1e-3}]
        if {abs($t - $temp) > 0.5 || abs([lindex $r 6]) > 1e-9} {
            error "the thermometer reads [format %.2f $t] C, not $temp C"
        }
    }
}

# Output common mode less vcm (mV) of the column pair at col; constant over the file, within
# cm_max_mv of 0.
proc fu::check_cm {rows col name} {
    variable cm_max_mv
    set v [lindex $rows 0 $col]
    foreach r $rows {
        if {[lindex $r $col] != $v || [lindex $r [expr {$col + 1}]] != 0} {
            error "$name column is not one constant: [lindex $r $col] [lindex $r [expr {$col + 1}]]"
        }
    }
    if {abs($v) > $cm_max_mv} {
        error "$name output common mode is [format %.1f $v] mV off vcm (more than $cm_max_mv mV): the integrator is not at its operating point"
    }
    return $v
}

# {fu1 fu2 cm1 cm2} (Hz, Hz, mV, mV) from the rows of the file of temperature temp.
proc fu::of_rows {rows temp} {
    fu::check_temp $rows $temp
    set cm1 [fu::check_cm $rows 7 "integrator 1's"]
    set cm2 [fu::check_cm $rows 9 "integrator 2's"]
    list [fu::crossing $rows 1] [fu::crossing $rows 3] $cm1 $cm2
}

# 100 (max - min) / mean of a list of positive numbers.
proc fu::drift_pct {values} {
    if {[llength $values] < 2} { error "[llength $values] values: a drift needs at least two" }
    set lo [lindex $values 0]
    set hi $lo
    set sum 0.0
    foreach v $values {
        if {![string is double -strict $v] || $v <= 0} { error "value $v is not a positive number" }
        if {$v < $lo} { set lo $v }
        if {$v > $hi} { set hi $v }
        set sum [expr {$sum + $v}]
    }
    expr {100.0 * ($hi - $lo) / ($sum / [llength $values])}
}

proc fu::file_of {dir prefix temp} { file join $dir "${prefix}${temp}.txt" }

proc fu::label {temp} { string map {- m} $temp }

# Reads the seven files PREFIX<T>.txt of dir; returns {fu1 list, fu2 list, cm1 list,
# cm2 list} in temperature order.
proc fu::measure {dir {prefix fu_t}} {
    variable temps
    set l1 {}
    set l2 {}
    set c1 {}
    set c2 {}
    foreach t $temps {
        set path [fu::file_of $dir $prefix $t]
        if {[catch {fu::of_rows [fu::read_rows $path] $t} res]} {
            error "$t C: $res"
        }
        lappend l1 [lindex $res 0]
        lappend l2 [lindex $res 1]
        lappend c1 [lindex $res 2]
        lappend c2 [lindex $res 3]
    }
    list $l1 $l2 $c1 $c2
}

# Largest magnitude of a list.
proc fu::worst_abs {values} {
    set w 0.0
    foreach v $values { if {abs($v) > $w} { set w [expr {abs($v)}] } }
    return $w
}

proc fu::main {argv} {
    variable temps
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh benches/fu_drift.tcl \[DIR\]"
        return 1
    }
    if {[llength $argv] == 1} {
        set dir [lindex $argv 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)]} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir .
    }
    if {[catch {fu::measure $dir} res]} {
        puts stderr "fu_drift.tcl: $res"
        return 1
    }
    lassign $res l1 l2 c1 c2
    foreach t $temps a $l1 b $l2 {
        puts "fu1_khz_t[fu::label $t] = [format %.4f [expr {$a / 1e3}]]"
        puts "fu2_khz_t[fu::label $t] = [format %.4f [expr {$b / 1e3}]]"
    }
    puts "cm1_off_mv = [format %.2f [fu::worst_abs $c1]]"
    puts "cm2_off_mv = [format %.2f [fu::worst_abs $c2]]"
    puts "fu1_drift_pct = [format %.4f [fu::drift_pct $l1]]"
    puts "fu2_drift_pct = [format %.4f [fu::drift_pct $l2]]"
    return 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "fu_drift.tcl"} {
    exit [fu::main $::argv]
}
