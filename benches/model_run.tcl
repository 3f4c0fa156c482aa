# Runs one plain ngspice deck of benches/ through signoff's header and netlist, for the model
# bench (benches/model.tcl).
#
# spicerun::deck DIR NAME DECK ?PARAMS?
#   Writes DIR/NAME/run.sp: the deck's title line, `.include` of $SIGNOFF_HEADER (models,
#   corner, temperature, vdd, vref) and $SIGNOFF_NETLIST (the leaf cells), then the deck with
#   each `.include ../ip/LEVEL.spice` made absolute (levels only: a leaf cell comes from the
#   netlist, and including it twice is an error here) and each `.param NAME=...` of PARAMS (a
#   dict) replaced by the given value. Writes the kit's ngspice initialisation
#   ($PDK_ROOT/sky130A/libs.tech/ngspice/spinit) as DIR/NAME/.spiceinit, runs `ngspice -b`
#   there (one thread: each deck sets num_threads=1) and returns a dict of every
#   "name = number" line of its log. The wall seconds of each run go to spicerun::seconds.
#   Errors: a missing environment variable or file, a deck with no `set num_threads=1`, an
#   ngspice exit status other than 0, and a log that shows a failed simulation (an error
#   line, an aborted analysis, a time step too small, a measurement that failed).
# spicerun::need VALUES NAMES
#   The value of each name in NAMES from the dict VALUES, as a list; error when one is missing
#   or not a finite number.

namespace eval spicerun {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable levels {core integrator2 dacloop modulator}
    variable seconds [dict create]
}

proc spicerun::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set (run as signoff's command bench)"
    }
    return $::env($name)
}

proc spicerun::write_run {dir name deck params} {
    variable root
    variable levels
    set header [spicerun::env SIGNOFF_HEADER]
    set netlist [spicerun::env SIGNOFF_NETLIST]
    foreach f [list $header $netlist $deck] {
        if {![file readable $f]} { error "no readable file $f" }
    }
    set fh [open $deck r]
    set lines [split [read $fh] "\n"]
    close $fh
    if {![regexp -line {^\s*set\s+num_threads\s*=\s*1\s*$} [join $lines "\n"]]} {
        error "$deck does not set num_threads=1"
    }
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set seen {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+\S*ip/([A-Za-z0-9_]+)\.spice\s*$} $line -> cell]} {
            if {[lsearch -exact $levels $cell] < 0} {
                error "$deck includes ip/$cell.spice: a leaf cell comes from the netlist"
            }
            lappend out ".include [file join $root ip $cell.spice]"
            continue
        }
        if {[regexp {^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=} $line -> p] && [dict exists $params $p]} {
            lappend out ".param $p=[dict get $params $p]"
            lappend seen $p
            continue
        }
        lappend out $line
    }
    foreach p [dict keys $params] {
        if {[lsearch -exact $seen $p] < 0} { error "$deck has no `.param $p=` line to set" }
    }
    set rd [file join $dir $name]
    file mkdir $rd
    set fh [open [file join $rd run.sp] w]
    puts $fh [join $out "\n"]
    close $fh
    set spinit [file join [spicerun::env PDK_ROOT] sky130A libs.tech ngspice spinit]
    if {![file readable $spinit]} { error "no readable file $spinit" }
    file copy -force $spinit [file join $rd .spiceinit]
    return $rd
}

# Lines of an ngspice log that mean the simulation failed.
proc spicerun::failures {text} {
    set bad {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small|measure .*failed|no such vector|cannot compute|singular matrix|could not find|unknown subckt|undefined|no \w+ analysis} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

proc spicerun::deck {dir name deck {params {}}} {
    variable seconds
    set rd [spicerun::write_run $dir $name $deck $params]
    set log [file join $rd run.log]
    set t0 [clock milliseconds]
    set rc [catch {exec sh -c "cd '$rd' && exec ngspice -b run.sp > run.log 2>&1"} msg]
    dict set seconds $name [expr {([clock milliseconds] - $t0) / 1000.0}]
    set fh [open $log r]
    set text [read $fh]
    close $fh
    if {$rc} { error "$name: ngspice failed ($msg); see $log" }
    set bad [spicerun::failures $text]
    if {[llength $bad]} { error "$name: the simulation failed: [lindex $bad 0] (see $log)" }
    set vals [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> k v]} {
            dict set vals $k $v
        }
    }
    return $vals
}

proc spicerun::need {vals names} {
    set out {}
    foreach n $names {
        if {![dict exists $vals $n]} { error "no value $n printed" }
        set v [dict get $vals $n]
        if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
            error "$n = $v is not a finite number"
        }
        lappend out $v
    }
    return $out
}
