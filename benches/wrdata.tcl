# Reader of the numeric tables that the decks write with ngspice's `wrdata`, shared by the
# measurement scripts of benches/ (pm, fu_drift, hd3, capbank, start_time, sinc2_mean).
#
# wrdata::rows PATH NCOL WHO ?LINESVAR?
#   Returns the data rows of PATH, each a list of NCOL numbers. Blank lines are skipped; the
#   first line may be a header of names (`set wr_vecnames`). With LINESVAR, the caller's
#   variable of that name receives the file's line number of each row, for its own messages.
#   Errors (each message starts with "WHO: " when WHO is not empty): a file that is missing or unreadable, a line that
#   is not NCOL finite numbers (nan and inf are not numbers here), and a file with no data row.

namespace eval wrdata {}

proc wrdata::rows {path ncol who {linesvar ""}} {
    if {$linesvar ne ""} { upvar 1 $linesvar lines }
    set who [expr {$who eq "" ? "" : "$who: "}]
    if {![file readable $path]} { error "${who}no such file or no readable file: $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set rows {}
    set lines {}
    set n 0
    foreach line [split $text "\n"] {
        incr n
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        set numeric 1
        foreach w $words {
            if {![string is double -strict $w] || [string match -nocase *nan* $w]
                || [string match -nocase *inf* $w]} { set numeric 0 }
        }
        if {!$numeric} {
            if {$n == 1} continue
            error "${who}line $n of $path is not numeric, not $ncol numbers: $line"
        }
        if {[llength $words] != $ncol} {
            error "${who}line $n of $path has [llength $words] fields, not $ncol: $line"
        }
        lappend rows $words
        lappend lines $n
    }
    if {[llength $rows] == 0} { error "${who}$path holds no data row" }
    return $rows
}
