# Smallest saturation margin vds - vdsat over integrator 1's gm_unit devices, for the
# headroom bench (DR-4).
#
# Usage: tclsh benches/headroom.tcl [FILE]
#   FILE  headroom.txt as benches/headroom.sp writes it (default: in $SIGNOFF_DIR): an
#         optional first line of names, then one line per operating point and device:
#           vin (V)  vout (V)  device  vds (V)  vdsat (V)
#         (vds, vdsat as the kit model reports them: both positive in saturation.)
# Prints
#   headroom_min_mv   = min(vds - vdsat) over every point and device, in mV
#   headroom_short_mv = the same over the points with vout = 0 (outputs shorted)
# and a line naming the worst device and its point (no figure on it).
# Exits 1, with the reason on stderr, on a missing, empty or garbled file, a vdsat <= 0, a
# device listed twice at one point, points that do not list the same devices, or no point
# with vout = 0.

namespace eval headroom {}

# Returns a list of {vin vout device vds vdsat}.
proc headroom::read_table {path} {
    if {![file exists $path]} { error "headroom: no such file: $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    set n 0
    foreach line [split $text "\n"] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        set f [regexp -all -inline {\S+} $line]
        if {[llength $rows] == 0 && $n == 1 && ![string is double -strict [lindex $f 0]]} continue
        if {[llength $f] != 5} {
            error "headroom: line $n of $path has [llength $f] fields, not 5: $line"
        }
        lassign $f vin vout dev vds vdsat
        foreach x [list $vin $vout $vds $vdsat] {
            if {![string is double -strict $x] || [string match -nocase *nan* $x]
                || [string match -nocase *inf* $x]} {
                error "headroom: line $n of $path is not numeric: $line"
            }
        }
        if {![regexp {^[A-Za-z][\w.]*$} $dev]} {
            error "headroom: line $n of $path: bad device name $dev"
        }
        if {$vdsat <= 0.0} {
            error "headroom: line $n of $path: vdsat $vdsat of $dev is not positive"
        }
        lappend rows [list $vin $vout $dev $vds $vdsat]
    }
    if {[llength $rows] == 0} { error "headroom: $path holds no data" }
    return $rows
}

# Returns {min_mv short_mv worst_row}.
proc headroom::measure {rows} {
    set sets [dict create]
    foreach r $rows {
        lassign $r vin vout dev
        set pt [list $vin $vout]
        if {[dict exists $sets $pt] && $dev in [dict get $sets $pt]} {
            error "headroom: $dev listed twice at vin $vin V, vout $vout V"
        }
        dict lappend sets $pt $dev
    }
    set ref ""
    dict for {pt devs} $sets {
        set s [lsort $devs]
        if {$ref eq ""} { set ref $s; set refpt $pt; continue }
        if {$s ne $ref} {
            error "headroom: the point vin [lindex $pt 0] V, vout [lindex $pt 1] V lists other devices than vin [lindex $refpt 0] V, vout [lindex $refpt 1] V"
        }
    }
    set min ""; set short ""; set worst ""
    foreach r $rows {
        lassign $r vin vout dev vds vdsat
        set m [expr {($vds - $vdsat) * 1e3}]
        if {$min eq "" || $m < $min} { set min $m; set worst $r }
        if {$vout == 0.0 && ($short eq "" || $m < $short)} { set short $m }
    }
    if {$short eq ""} { error "headroom: no point with the outputs shorted (vout = 0)" }
    return [list $min $short $worst]
}

proc headroom::main {argv} {
    if {[llength $argv] > 1} { error "headroom: usage: tclsh benches/headroom.tcl \[FILE\]" }
    set path [lindex $argv 0]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "headroom: no FILE and no SIGNOFF_DIR" }
        set path [file join $::env(SIGNOFF_DIR) headroom.txt]
    } elseif {![file exists $path] && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    lassign [headroom::measure [headroom::read_table $path]] min short worst
    lassign $worst vin vout dev vds vdsat
    puts [format "headroom_min_mv = %.1f" $min]
    puts [format "headroom_short_mv = %.1f" $short]
    puts [format "worst device: %s at vin %s V, vout %s V (vds %.4f V, vdsat %.4f V)" \
              $dev $vin $vout $vds $vdsat]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
