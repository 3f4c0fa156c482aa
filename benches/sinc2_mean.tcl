# Sinc2-weighted bitstream mean of the whole-modulator bench mod_dc.
#
# Usage: tclsh benches/sinc2_mean.tcl [FILE]
#   FILE (default $SIGNOFF_DIR/mod_dc.txt) is what the deck wrote with `wrdata` under
#   `set wr_singlescale`: one line per time point, four numbers: time v(clk) v(bs) v(rst_n).
# Prints `mean = X`: sum(w_i b_i) / sum(w_i) over clocks 33 to 160 after rst_n rises, with
# w_i = 64.5 - |i - 63.5| (i = 0..127 over those clocks) and b = +1 or -1 as bs reads at each
# rising clock edge (the comparator's edge; the flip-flop moves bs at the falling edge).
# Exits 1, printing the reason on stderr, on a missing or garbled file, a clock without swing,
# rst_n not low at the start or never released, fewer than 160 clocks after the release, bs
# near mid-supply at a sampling edge, or bs moving after the release anywhere but within a
# tenth of a clock period after a falling clock edge (the flip-flop's edge): a move elsewhere
# is a glitch of the retiming or of the simulation, and the bits read would not be the loop's.

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval sinc2 {
    variable first 33
    variable last 160
}

# Rows {t clk bs rst} of the file; any line that is not four numbers is an error.
proc sinc2::read_rows {path} {
    set rows [wrdata::rows $path 4 ""]
    if {[llength $rows] < 2} { error "$path holds no waveform" }
    return $rows
}

# Time at which column col crosses level between rows k-1 and k (linear).
proc sinc2::cross {prev row col level} {
    set t0 [lindex $prev 0]; set t1 [lindex $row 0]
    set v0 [lindex $prev $col]; set v1 [lindex $row $col]
    if {$v1 == $v0} { return $t1 }
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Value of column col at time t (linear between rows k-1 and k).
proc sinc2::value_at {prev row col t} {
    set t0 [lindex $prev 0]; set t1 [lindex $row 0]
    set v0 [lindex $prev $col]; set v1 [lindex $row $col]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Lowest and highest clock voltage {lo hi}; a clock that swings less than 0.5 V is an error.
proc sinc2::swing {rows} {
    set lo Inf; set hi -Inf
    foreach r $rows {
        set c [lindex $r 1]
        if {$c < $lo} { set lo $c }
        if {$c > $hi} { set hi $c }
    }
    if {$hi - $lo < 0.5} { error "the clock has no swing ([format %.3f [expr {$hi - $lo}]] V)" }
    return [list $lo $hi]
}

# The list of bits (+1/-1) read at each rising clock edge after rst_n rises.
proc sinc2::bits {rows} {
    lassign [sinc2::swing $rows] lo hi
    set mid [expr {($hi + $lo) / 2.0}]
    set band [expr {0.1 * ($hi - $lo)}]
    if {[lindex $rows 0 3] > $mid} { error "rst_n is not low at the start of the run" }
    set released 0
    set bits {}
    set prev [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {!$released && [lindex $prev 3] <= $mid && [lindex $row 3] > $mid} {
            set released 1
        } elseif {$released && [lindex $prev 1] <= $mid && [lindex $row 1] > $mid} {
            set t [cross $prev $row 1 $mid]
            set b [value_at $prev $row 2 $t]
            if {abs($b - $mid) < $band} { error "bs is [format %.3f $b] V, near mid-supply, at the clock edge at $t s" }
            lappend bits [expr {$b > $mid ? 1 : -1}]
        }
        set prev $row
    }
    if {!$released} { error "rst_n is never released" }
    return $bits
}

# Checks that bs moves, after the release, only within 0.1 T after a falling clock edge
# (T: the median interval between rising clock edges). Returns the number of bs moves.
proc sinc2::edges {rows} {
    lassign [sinc2::swing $rows] lo hi
    set mid [expr {($hi + $lo) / 2.0}]
    set rises {}
    set prev [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $prev 1] <= $mid && [lindex $row 1] > $mid} { lappend rises [cross $prev $row 1 $mid] }
        set prev $row
    }
    if {[llength $rises] < 3} { error "fewer than three rising clock edges" }
    set d {}
    for {set k 1} {$k < [llength $rises]} {incr k} { lappend d [expr {[lindex $rises $k] - [lindex $rises [expr {$k - 1}]]}] }
    set d [lsort -real $d]
    set period [lindex $d [expr {[llength $d] / 2}]]
    set released 0
    set fall -Inf
    set moves 0
    set prev [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {!$released && [lindex $prev 3] <= $mid && [lindex $row 3] > $mid} { set released 1 }
        if {[lindex $prev 1] > $mid && [lindex $row 1] <= $mid} { set fall [cross $prev $row 1 $mid] }
        if {$released && ([lindex $prev 2] - $mid) * ([lindex $row 2] - $mid) < 0} {
            set t [cross $prev $row 2 $mid]
            set dt [expr {$t - $fall}]
            if {$dt < 0 || $dt > 0.1 * $period} {
                error "bs moved at $t s, not within a tenth of a period after a falling clock edge"
            }
            incr moves
        }
        set prev $row
    }
    return $moves
}

# Weighted mean of clocks first..last (1-based, counted from the release).
proc sinc2::mean {bits} {
    variable first
    variable last
    if {[llength $bits] < $last} { error "only [llength $bits] clocks after the release; $last are needed" }
    set sw 0.0
    set swb 0.0
    for {set i 0} {$i <= $last - $first} {incr i} {
        set w [expr {64.5 - abs($i - 63.5)}]
        set sw [expr {$sw + $w}]
        set swb [expr {$swb + $w * [lindex $bits [expr {$first - 1 + $i}]]}]
    }
    return [expr {$swb / $sw}]
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] > 1} { puts stderr "usage: tclsh benches/sinc2_mean.tcl \[FILE\]"; exit 1 }
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) mod_dc.txt]
    } else {
        puts stderr "sinc2_mean: no FILE and no SIGNOFF_DIR"; exit 1
    }
    if {[catch {set rows [sinc2::read_rows $path]; sinc2::edges $rows; sinc2::mean [sinc2::bits $rows]} m]} {
        puts stderr "sinc2_mean: $m"
        exit 1
    }
    puts [format "mean = %.5f" $m]
}
