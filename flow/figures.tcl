# Figures of the controller's OpenROAD flow run, read from its reports and its routing log.
#
# Usage: tclsh flow/figures.tcl WORK_DIR
#   WORK_DIR is the flow's WORK_HOME (make flow: build/flow); the files read are
#     reports/sky130hd/ctrl/base/6_corners.rpt   written by flow/corners.tcl after extraction:
#         "slack CORNER setup|hold NS" for each corner, and
#         "derate late|early DERATED PLAIN ENDPOINT" (the same path's arrival with the SDC's
#         derate and with that derate set to 1)
#     reports/sky130hd/ctrl/base/5_route_drc.rpt the detailed router's last DRC report (one
#         "violation type:" entry a violation; empty when clean)
#     logs/sky130hd/ctrl/base/5_2_route.log      the router's log: it must say that detailed
#         routing completed; its last antenna check ("Found N net violations") counts too
# Prints, each as "name = number":
#   route_violations   DRC entries of the last report plus antenna net violations
#   setup_slack_ns     worst setup slack over the corners; hold_slack_ns likewise
#   setup_slack_CORNER_ns, hold_slack_CORNER_ns for each corner
#   derate_pct         the smaller of the late derate's excess and the early derate's shortfall,
#                      in %
# Exits 1, with the reason on stderr, on a missing file, a line not understood, a corner
# missing either figure, a corner other than slow and fast, a missing derate line, or a
# routing log without its completion line or antenna count.

namespace eval flowfig {
    variable corners {slow fast}
    variable sub {sky130hd ctrl base}
}

proc flowfig::read_text {path} {
    if {![file readable $path]} { error "no such file or no readable file: $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc flowfig::number {word path n} {
    if {![string is double -strict $word] || [string match -nocase *nan* $word]
        || [string match -nocase *inf* $word]} {
        error "line $n of $path: '$word' is not a number"
    }
    return $word
}

# Dict of the corner report: slack,CORNER,KIND -> ns; derate,late|early -> {derated plain}.
proc flowfig::read_corners {path} {
    variable corners
    set d [dict create]
    set n 0
    foreach line [split [read_text $path] "\n"] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            slack {
                if {[llength $w] != 4} { error "line $n of $path has [llength $w] fields, not 4: $line" }
                lassign $w - corner kind value
                if {$corner ni $corners} { error "line $n of $path: unknown corner '$corner'" }
                if {$kind ni {setup hold}} { error "line $n of $path: unknown check '$kind'" }
                dict set d slack,$corner,$kind [number $value $path $n]
            }
            derate {
                if {[llength $w] != 5} { error "line $n of $path has [llength $w] fields, not 5: $line" }
                lassign $w - side derated plain
                if {$side ni {late early}} { error "line $n of $path: unknown derate side '$side'" }
                set derated [number $derated $path $n]
                set plain [number $plain $path $n]
                if {$plain <= 0.0} { error "line $n of $path: arrival without derate $plain is not positive" }
                dict set d derate,$side [list $derated $plain]
            }
            default { error "line $n of $path is not understood: $line" }
        }
    }
    foreach corner $corners {
        foreach kind {setup hold} {
            if {![dict exists $d slack,$corner,$kind]} { error "$path: no $kind slack at corner $corner" }
        }
    }
    foreach side {late early} {
        if {![dict exists $d derate,$side]} { error "$path: no $side derate line" }
    }
    return $d
}

# DRC entries of the router's report: every non-blank line belongs to an entry that starts
# with "violation type:"; an empty file is a clean route.
proc flowfig::drc_count {path} {
    set count 0
    set n 0
    foreach line [split [read_text $path] "\n"] {
        incr n
        set t [string trim $line]
        if {$t eq ""} continue
        if {[string match "violation type:*" $t]} {
            incr count
        } elseif {$count == 0 || ![regexp {^(srcs:|bbox|comment:|violation)} $t]} {
            error "line $n of $path is not part of a DRC entry: $t"
        }
    }
    return $count
}

# Antenna net violations of the router's last antenna check; the log must show detailed
# routing completed.
proc flowfig::antenna_count {path} {
    set text [read_text $path]
    if {![regexp {Complete detail routing} $text]} { error "$path: detailed routing did not complete" }
    set hits [regexp -all -inline {Found (\d+) net violations} $text]
    if {[llength $hits] == 0} { error "$path: no antenna check result" }
    return [lindex $hits end]
}

proc flowfig::figures {work} {
    variable corners
    variable sub
    set rep [file join $work reports {*}$sub]
    set log [file join $work logs {*}$sub]
    set d [read_corners [file join $rep 6_corners.rpt]]
    set drc [drc_count [file join $rep 5_route_drc.rpt]]
    set ant [antenna_count [file join $log 5_2_route.log]]
    set out [list route_violations [expr {$drc + $ant}]]
    foreach kind {setup hold} {
        set worst ""
        foreach corner $corners {
            set s [dict get $d slack,$corner,$kind]
            if {$worst eq "" || $s < $worst} { set worst $s }
        }
        lappend out ${kind}_slack_ns $worst
        foreach corner $corners {
            lappend out ${kind}_slack_${corner}_ns [dict get $d slack,$corner,$kind]
        }
    }
    lassign [dict get $d derate,late] dl pl
    lassign [dict get $d derate,early] de pe
    set late_pct [expr {($dl / $pl - 1.0) * 100.0}]
    set early_pct [expr {(1.0 - $de / $pe) * 100.0}]
    lappend out derate_pct [expr {min($late_pct, $early_pct)}]
    return $out
}

proc flowfig::main {argv} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh flow/figures.tcl WORK_DIR"
        return 1
    }
    if {[catch {flowfig::figures [lindex $argv 0]} res]} {
        puts stderr "figures.tcl: $res"
        return 1
    }
    foreach {name value} $res {
        switch -- $name {
            route_violations { puts "$name = $value" }
            derate_pct       { puts "$name = [format %.2f $value]" }
            default          { puts "$name = [format %.3f $value]" }
        }
    }
    return 0
}

if {[info exists ::argv0] && [file tail $::argv0] eq "figures.tcl"} {
    exit [flowfig::main $::argv]
}
