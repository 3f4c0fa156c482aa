# SNDR and HD3 of the whole-modulator tone bench mod_tone (the transistor tone record).
#
# Usage: tclsh benches/tone.tcl [FILE] [-bin K] [-osr R]
#   FILE (default $SIGNOFF_DIR/mod_tone.txt) is what the deck wrote with `wrdata` under
#   `set wr_singlescale`: one line per time point, four numbers: time v(clk) v(bs) v(rst_n).
#   -bin K (default 7) is the deck's tone_bin: K whole cycles in 4096 clocks; -osr R (default
#   64) the oversampling ratio of both modes (1.28 MHz / 20 kHz, 5.12 MHz / 80 kHz).
# The bits are read as the mean's bench reads them (benches/sinc2_mean.tcl: +1/-1 at each rising
# clock edge after rst_n rises, bs moving only just after a falling edge); clocks 33 to 4128
# (4096 bits, the first 32 left to settle) go to benches/sndr.tcl's Hann-window measure.
# Prints sndr_db, hd3_dbc, sig_dbfs and nd_dbfs. Exits 1, with the reason on stderr, on what
# sinc2_mean refuses, fewer than 4128 clocks, or a tone that is not where -bin says: the bin
# with the most power in the band must be K (a record read at the wrong bin is not measured).

set here [file dirname [file normalize [info script]]]
source [file join $here sinc2_mean.tcl]
source [file join $here sndr.tcl]

namespace eval tone {
    variable skip 32
    variable n 4096
}

# The 4096 bits of clocks 33 to 4128 of the rows {t clk bs rst}.
proc tone::window {rows} {
    variable skip
    variable n
    sinc2::edges $rows
    set bits [sinc2::bits $rows]
    if {[llength $bits] < $skip + $n} {
        error "only [llength $bits] clocks after the release; [expr {$skip + $n}] are needed"
    }
    lrange $bits $skip [expr {$skip + $n - 1}]
}

# The bin, 3 .. N/(2R), with the most power; the tone's bin K must be it.
proc tone::check_peak {x k0 osr} {
    set pw [sndr::power $x]
    set top [expr {[llength $x] / (2 * $osr)}]
    set best 3
    for {set k 3} {$k <= $top} {incr k} {
        if {[lindex $pw $k] > [lindex $pw $best]} { set best $k }
    }
    if {$best != $k0} { error "the band's largest bin is $best, not the tone's bin $k0" }
}

# {sndr_db hd3_dbc sig_dbfs nd_dbfs} of a waveform file.
proc tone::measure {path k0 osr} {
    set x [tone::window [sinc2::read_rows $path]]
    sndr::check_bin [llength $x] $k0 $osr
    tone::check_peak $x $k0 $osr
    lassign [sndr::measure $x $k0 $osr] s sig nd
    list $s [sndr::hd3 $x $k0] $sig $nd
}

proc tone::main {argv} {
    set usage "usage: tclsh benches/tone.tcl \[FILE\] \[-bin K\] \[-osr R\]"
    set path ""
    set opts [dict create -bin 7 -osr 64]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a in {-bin -osr}} {
            if {$i + 1 >= [llength $argv]} { puts stderr $usage; return 1 }
            dict set opts $a [lindex $argv [incr i]]
        } elseif {$path eq "" && ![string match -* $a]} {
            set path $a
        } else { puts stderr $usage; return 1 }
    }
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} { puts stderr "tone: no FILE and no SIGNOFF_DIR"; return 1 }
        set path [file join $::env(SIGNOFF_DIR) mod_tone.txt]
    }
    if {[catch {tone::measure $path [dict get $opts -bin] [dict get $opts -osr]} res]} {
        puts stderr "tone: $res"
        return 1
    }
    lassign $res s h sig nd
    puts "sndr_db = [format %.3f $s]"
    puts "hd3_dbc = [format %.3f $h]"
    puts "sig_dbfs = [format %.3f $sig]"
    puts "nd_dbfs = [format %.3f $nd]"
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    exit [tone::main $::argv]
}
