# Tests of the wrdata table reader shared by the measurement scripts (benches/wrdata.tcl).
# Run: tclsh tests/wrdata.test (exit 1 on any failure). Inputs are written here, in a
# temporary folder.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches wrdata.tcl]
set tmp [makeDirectory wrdata_tmp]
proc put {name text} {
    global tmp
    set p [file join $tmp $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}

test rows {two rows of three numbers, a header and a blank line: both rows, in order} -body {
    wrdata::rows [put a.txt "frequency re im\n1 2 3\n\n4 5.5e-3 -6\n"] 3 t
} -result {{1 2 3} {4 5.5e-3 -6}}
test lines {the line numbers of the rows (header on line 1, blank line 3)} -body {
    wrdata::rows [put b.txt "f re im\n1 2 3\n\n4 5 6\n"] 3 t got
    set got
} -result {2 4}
test header-late {a line of names after the first line fails} -body {
    wrdata::rows [put c.txt "1 2 3\nf re im\n"] 3 t
} -returnCodes error -match glob -result {t: line 2 of * is not numeric, not 3 numbers*}
test nan {nan is not a number} -body {
    wrdata::rows [put d.txt "1 2 3\n4 nan 6\n"] 3 t
} -returnCodes error -match glob -result {*line 2 of * is not numeric*}
test inf {inf is not a number} -body {
    wrdata::rows [put e.txt "1 2 3\n4 -inf 6\n"] 3 t
} -returnCodes error -match glob -result {*line 2 of * is not numeric*}
test fields {four fields where three are wanted fails} -body {
    wrdata::rows [put f.txt "1 2 3\n4 5 6 7\n"] 3 t
} -returnCodes error -match glob -result {*line 2 of * has 4 fields, not 3*}
test empty {a file of names only holds no data row} -body {
    wrdata::rows [put g.txt "f re im\n"] 3 t
} -returnCodes error -match glob -result {*holds no data row}
test missing {a missing file fails} -body {
    wrdata::rows [file join $tmp nothing.txt] 3 t
} -returnCodes error -match glob -result {t: no such file*}
test no-prefix {an empty WHO leaves the message unprefixed} -body {
    wrdata::rows [file join $tmp nothing.txt] 3 ""
} -returnCodes error -match glob -result {no such file*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
