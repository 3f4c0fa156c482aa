# Smallest saturation margin vds - vdsat over every device that must be saturated, for the
# headroom bench (DR-4, DR-13, DR-23): integrator 1's gm_units at the -3 dBFS crest and the
# whole modulator in its reset state.
#
# Usage: tclsh benches/headroom.tcl [FILE [MOSLIST]]
#   FILE     headroom.txt as benches/headroom.sp writes it (default: in $SIGNOFF_DIR): an
#            optional first line of names, then one line per point and device:
#              point  vin (V)  vout (V)  device  vds (V)  vdsat (V)
#            point is "crest" (integrator 1's gm_units, fixture A) or "reset" (every
#            transistor of the whole modulator, fixture B; device is its path from xm).
#            vds, vdsat as the kit model reports them: both positive in saturation.
#   MOSLIST  mos.txt, ngspice's `show m` listing of the same run (default: beside FILE):
#            every transistor of the run, names cut to 21 characters.
# Prints
#   headroom_min_mv   = min(vds - vdsat) over every judged device and point, in mV
#   headroom_crest_mv = the same over the crest points
#   headroom_short_mv = the same over the crest points with vout = 0 (outputs shorted)
#   headroom_reset_mv = the same over the judged devices of the reset state
# and lines naming the worst device of each, the five smallest reset margins, and each
# exclusion with its reason and count (no figure on them).
# A reset device is judged unless it matches an exclusion below (devices that work in triode
# or carry no current by design). Exits 1, with the reason on stderr, on a missing, empty or
# garbled file, an unknown point, a judged vdsat <= 0, a device listed twice at one point,
# crest points that do not list the same devices, no crest point with vout = 0, no reset
# rows, an exclusion that matches no device, or reset rows that are not the transistors
# ngspice lists under xm (one missing or one too many).

namespace eval headroom {
    # {pattern reason}: glob patterns on the reset device path
    variable exclusions {
        {xm.xcore.xc1.*    "capbank_c1: bank and reset switches and their inverters (triode when on, off when off)"}
        {xm.xint2.xc2.*    "capbank_c2: bank and reset switches and their inverters (triode when on, off when off)"}
        {xm.xcmp.*         "comparator: clocked StrongARM latch, precharge switches, buffers and SR latch (logic levels)"}
        {xm.xff.*          "kit flip-flop (logic)"}
        {xm.xid1.*         "kit inverter driving the DAC (logic)"}
        {xm.xid2.*         "kit inverter driving the DAC (logic)"}
        {xm.xob.*          "kit output buffer (logic)"}
        {xm.xdac.xs[pn][12][pn].* "DAC steering switches (triode when on, off when off)"}
        {xm.xdref.xdr.xcf*  "MOS capacitors of the DAC reference's export filters (source, drain and body tied)"}
        {xm.xbias.xmst[12].* "bias start-up (off once the core runs)"}
        {xm.xbias.xmo[1356].* "bias sinks parked at vss (no current)"}
        {xm.xcore.xst.xm[st]t.* "tuning start-up servo tail and its switch (off at lock)"}
        {xm.xcore.xst.xms[12].* "tuning start-up servo pair (no current at lock)"}
        {xm.xcore.xst.xmm[12].* "tuning start-up servo mirror (no current at lock)"}
        {xm.xcore.xst.xmi[pn].* "tuning start-up inverter (en at a rail: one device in triode, the other off)"}
        {xm.xcore.xst.xmlb.* "tuning start-up detector's mirror output: xb at the rail while in range (comparator)"}
    }
}

# Returns a list of {point vin vout device vds vdsat}.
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
        if {[llength $rows] == 0 && $n == 1 && [lindex $f 0] eq "point"} continue
        if {[llength $f] != 6} {
            error "headroom: line $n of $path has [llength $f] fields, not 6: $line"
        }
        lassign $f pt vin vout dev vds vdsat
        if {$pt ni {crest reset}} { error "headroom: line $n of $path: unknown point $pt" }
        foreach x [list $vin $vout $vds $vdsat] {
            if {![string is double -strict $x] || [string match -nocase *nan* $x]
                || [string match -nocase *inf* $x]} {
                error "headroom: line $n of $path is not numeric: $line"
            }
        }
        if {![regexp {^[A-Za-z][\w.]*$} $dev]} {
            error "headroom: line $n of $path: bad device name $dev"
        }
        lappend rows [list $pt $vin $vout $dev $vds $vdsat]
    }
    if {[llength $rows] == 0} { error "headroom: $path holds no data" }
    return $rows
}

# Names of the transistors in an ngspice `show m` listing (the "device" lines of its BSIM
# tables), as printed (cut to 21 characters).
proc headroom::read_mos {path} {
    if {![file exists $path]} { error "headroom: no such file: $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set names {}
    foreach line [split $text "\n"] {
        set f [regexp -all -inline {\S+} $line]
        if {[lindex $f 0] eq "device"} { lappend names {*}[lrange $f 1 end] }
    }
    if {[llength $names] == 0} { error "headroom: $path lists no transistor" }
    return $names
}

# The exclusion {pattern reason} that dev matches, or "".
proc headroom::excluded {dev} {
    variable exclusions
    foreach e $exclusions {
        if {[string match [lindex $e 0] $dev]} { return $e }
    }
    return ""
}

# Checks the reset rows' devices against the listing: the same multiset of 21-character
# names among those under xm.
proc headroom::check_listing {rows mos} {
    set want [dict create]
    foreach m $mos {
        if {[string match m.xm.* $m]} { dict incr want $m }
    }
    set have [dict create]
    foreach r $rows {
        if {[lindex $r 0] ne "reset"} continue
        dict incr have [string range "m.[lindex $r 3]" 0 20]
    }
    foreach k [lsort -unique [concat [dict keys $want] [dict keys $have]]] {
        set a [expr {[dict exists $want $k] ? [dict get $want $k] : 0}]
        set b [expr {[dict exists $have $k] ? [dict get $have $k] : 0}]
        if {$a != $b} {
            error "headroom: ngspice lists $a transistor(s) named $k under xm, the table $b"
        }
    }
}

# Returns a dict: min crest short reset (mV; each with its worst row under *_row), the
# sorted judged reset rows {margin_mv row} (smallest), and the exclusions used {e count}.
proc headroom::measure {rows} {
    set sets [dict create]
    set resetdevs [dict create]
    foreach r $rows {
        lassign $r pt vin vout dev
        if {$pt eq "crest"} {
            set p [list $vin $vout]
            if {[dict exists $sets $p] && $dev in [dict get $sets $p]} {
                error "headroom: $dev listed twice at vin $vin V, vout $vout V"
            }
            dict lappend sets $p $dev
        } else {
            if {[dict exists $resetdevs $dev]} { error "headroom: $dev listed twice in the reset state" }
            dict set resetdevs $dev 1
        }
    }
    if {[dict size $sets] == 0} { error "headroom: no crest point" }
    if {[dict size $resetdevs] == 0} { error "headroom: no reset rows" }
    set ref ""
    dict for {p devs} $sets {
        set s [lsort $devs]
        if {$ref eq ""} { set ref $s; set refp $p; continue }
        if {$s ne $ref} {
            error "headroom: the point vin [lindex $p 0] V, vout [lindex $p 1] V lists other devices than vin [lindex $refp 0] V, vout [lindex $refp 1] V"
        }
    }
    variable exclusions
    set used [dict create]
    foreach e $exclusions { dict set used $e 0 }
    set res [dict create]
    set judged {}
    foreach r $rows {
        lassign $r pt vin vout dev vds vdsat
        set keys {}
        if {$pt eq "crest"} {
            set keys {min crest}
            if {$vout == 0.0} { lappend keys short }
        } else {
            set e [excluded $dev]
            if {$e ne ""} { dict incr used $e; continue }
            set keys {min reset}
        }
        if {$vdsat <= 0.0} { error "headroom: vdsat $vdsat of $dev ($pt) is not positive" }
        set m [expr {($vds - $vdsat) * 1e3}]
        if {$pt eq "reset"} { lappend judged [list $m $r] }
        foreach k $keys {
            if {![dict exists $res $k] || $m < [dict get $res $k]} {
                dict set res $k $m
                dict set res ${k}_row $r
            }
        }
    }
    dict for {e c} $used {
        if {$c == 0} { error "headroom: the exclusion [lindex $e 0] matches no device" }
    }
    if {![dict exists $res short]} { error "headroom: no point with the outputs shorted (vout = 0)" }
    if {![dict exists $res reset]} { error "headroom: every reset device is excluded" }
    dict set res smallest [lrange [lsort -real -index 0 $judged] 0 4]
    dict set res used $used
    return $res
}

proc headroom::describe {r} {
    lassign $r pt vin vout dev vds vdsat
    if {$pt eq "crest"} {
        return [format "%s at vin %s V, vout %s V (vds %.4f V, vdsat %.4f V)" $dev $vin $vout $vds $vdsat]
    }
    return [format "%s in the reset state (vds %.4f V, vdsat %.4f V)" $dev $vds $vdsat]
}

proc headroom::main {argv} {
    if {[llength $argv] > 2} { error "headroom: usage: tclsh benches/headroom.tcl \[FILE \[MOSLIST\]\]" }
    set path [lindex $argv 0]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { error "headroom: no FILE and no SIGNOFF_DIR" }
        set path [file join $::env(SIGNOFF_DIR) headroom.txt]
    } elseif {![file exists $path] && [info exists ::env(SIGNOFF_DIR)]} {
        set path [file join $::env(SIGNOFF_DIR) $path]
    }
    set mos [lindex $argv 1]
    if {$mos eq ""} { set mos [file join [file dirname $path] mos.txt] }
    set rows [headroom::read_table $path]
    headroom::check_listing $rows [headroom::read_mos $mos]
    set res [headroom::measure $rows]
    foreach k {min crest short reset} {
        puts [format "headroom_%s_mv = %.1f" $k [dict get $res $k]]
    }
    foreach k {min crest short reset} {
        puts "worst ($k): [headroom::describe [dict get $res ${k}_row]]"
    }
    foreach s [dict get $res smallest] {
        puts [format "smallest reset margin %.1f mV: %s" [lindex $s 0] [headroom::describe [lindex $s 1]]]
    }
    dict for {e c} [dict get $res used] {
        puts "excluded ($c): [lindex $e 0]: [lindex $e 1]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main $::argv} msg]} {
        puts stderr $msg
        exit 1
    }
    exit 0
}
