# Summary of a recorded mismatch run: one figure over the samples of a `signoff sim ...
# --samples N` run, against its limits.
#
# Usage: tclsh benches/mc_summary.tcl FIGURE MIN MAX DIR [DIR ...]
#   FIGURE  the figure's name as the bench prints it ("mean", "fu1_drift_pct")
#   MIN MAX the row's limits; "-" for a side with no limit
#   DIR     each sample's run folder, one a sample: its run.log (the deck's output) and, where
#           the bench has a post script, post.log (the script's output) are read together
# Reads the line "FIGURE = NUMBER" of each sample and prints, one a line:
#   sample K: VALUE (DIR)         each sample, in the order given
#   n = N, mean = M, sigma = S    sigma is the sample standard deviation (N - 1)
#   least = L, greatest = G
#   yield = K of N                samples within [MIN, MAX]
#   outside: K1 K2 ...            the samples outside the limits ("none" if every one holds)
# Exits 1, with the reason on stderr, when a folder has no run.log, when a sample holds the
# figure not once (never, or twice), holds it with a value that is not a finite number, when a
# limit is not a number or "-", or when fewer than two samples are given.

namespace eval mc {}

# The figure's value in one sample's folder; every fault is an error.
proc mc::value {dir figure} {
    set path [file join $dir run.log]
    if {![file readable $path]} { error "no such file or no readable file: $path" }
    set text ""
    foreach f [list $path [file join $dir post.log]] {
        if {![file readable $f]} continue
        set fh [open $f r]
        append text [read $fh] "\n"
        close $fh
    }
    set path $dir
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*[string map {. \\.} $figure]\\s*=\\s*(\\S+)\\s*$" $line -> v]} {
            lappend found $v
        }
    }
    if {[llength $found] == 0} { error "$path holds no line '$figure = ...'" }
    if {[llength $found] > 1} { error "$path holds '$figure' [llength $found] times" }
    set v [lindex $found 0]
    if {![string is double -strict $v] || [string match -nocase *nan* $v]
        || [string match -nocase *inf* $v]} { error "$path: '$figure = $v' is not a finite number" }
    return $v
}

proc mc::limit {word} {
    if {$word eq "-"} { return "" }
    if {![string is double -strict $word]} { error "limit '$word' is not a number or -" }
    return $word
}

# Returns a dict: values, n, mean, sigma, least, greatest, inside, outside (sample numbers).
proc mc::summary {figure lo hi logs} {
    set lo [mc::limit $lo]
    set hi [mc::limit $hi]
    if {[llength $logs] < 2} { error "a summary needs two samples or more, not [llength $logs]" }
    set vals {}
    foreach p $logs { lappend vals [mc::value $p $figure] }
    set n [llength $vals]
    set sum 0.0
    foreach v $vals { set sum [expr {$sum + $v}] }
    set mean [expr {$sum / $n}]
    set ss 0.0
    foreach v $vals { set ss [expr {$ss + ($v - $mean) ** 2}] }
    set sigma [expr {sqrt($ss / ($n - 1))}]
    set sorted [lsort -real $vals]
    set outside {}
    set k 0
    foreach v $vals {
        incr k
        if {($lo ne "" && $v < $lo) || ($hi ne "" && $v > $hi)} { lappend outside $k }
    }
    return [dict create values $vals n $n mean $mean sigma $sigma least [lindex $sorted 0] \
        greatest [lindex $sorted end] inside [expr {$n - [llength $outside]}] outside $outside]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 5} {
        puts stderr "usage: tclsh benches/mc_summary.tcl FIGURE MIN MAX LOG LOG ..."
        exit 1
    }
    lassign $argv figure lo hi
    set logs [lrange $argv 3 end]
    if {[catch {mc::summary $figure $lo $hi $logs} s]} {
        puts stderr "mc_summary: $s"
        exit 1
    }
    set k 0
    foreach v [dict get $s values] p $logs {
        incr k
        puts "sample $k: $v ($p)"
    }
    puts [format "n = %d, mean = %.6g, sigma = %.4g" [dict get $s n] [dict get $s mean] [dict get $s sigma]]
    puts [format "least = %.6g, greatest = %.6g" [dict get $s least] [dict get $s greatest]]
    puts "yield = [dict get $s inside] of [dict get $s n]"
    set o [dict get $s outside]
    puts "outside: [expr {[llength $o] ? [join $o { }] : {none}}]"
}
