# Tests of flow/figures.tcl (the controller's flow figures from its reports and routing log).
# Run: tclsh tests/flow_figures.test   (exits non-zero on any failure)
# Each case assembles a flow work folder (reports/ and logs/ under sky130hd/ctrl/base) in a
# temporary folder from the files tests/cases/flow_*:
#   known answer: setup 56.9211 ns (slow worse), hold 0.1201 ns (fast worse), derate 5 %
#     (2.1/2.0 late, 0.95/1.0 early), clean route;
#   the worst picked in both orders (setup worse at fast, hold worse at slow), negative slack;
#   derate: late 10 % and early 3 % give 3 % (a factor of 2 in either is caught);
#   two DRC entries and 3 antenna nets (the last check of two) give 5 violations;
#   a garbled number, a corner missing its hold figure, a missing derate line, an unknown
#   corner, a garbled DRC report, a routing log without its completion line and a missing
#   report fail.
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root flow figures.tcl]
set cases [file join $here cases]
source $script

set tmp [file join [temporaryDirectory] flow_figures_[pid]]
file mkdir $tmp
set nwork 0

# A work folder from case files (an empty name leaves that file out).
proc work {corners {drc flow_drc_empty.rpt} {log flow_route_clean.log}} {
    set w [file join $::tmp w[incr ::nwork]]
    set rep [file join $w reports sky130hd ctrl base]
    set lg [file join $w logs sky130hd ctrl base]
    file mkdir $rep $lg
    if {$corners ne ""} { file copy [file join $::cases $corners] [file join $rep 6_corners.rpt] }
    if {$drc ne ""} { file copy [file join $::cases $drc] [file join $rep 5_route_drc.rpt] }
    if {$log ne ""} { file copy [file join $::cases $log] [file join $lg 5_2_route.log] }
    return $w
}
proc fig {w name} { dict get [flowfig::figures $w] $name }
proc near {x y tol} { expr {abs($x - $y) <= $tol} }

test flow-known-setup {known answer: worst setup 56.9211 ns, at slow} -body {
    set w [work flow_corners_known.rpt]
    list [near [fig $w setup_slack_ns] 56.9211 1e-9] [near [fig $w setup_slack_fast_ns] 57.4124 1e-9]
} -result {1 1}

test flow-known-hold {known answer: worst hold 0.1201 ns, at fast} -body {
    set w [work flow_corners_known.rpt]
    list [near [fig $w hold_slack_ns] 0.1201 1e-9] [near [fig $w hold_slack_slow_ns] 0.5717 1e-9]
} -result {1 1}

test flow-known-derate {known answer: 2.1/2.0 late and 0.95/1.0 early are 5 %} -body {
    near [fig [work flow_corners_known.rpt] derate_pct] 5.0 1e-6
} -result 1

test flow-known-route {a clean route: 0 violations} -body {
    fig [work flow_corners_known.rpt] route_violations
} -result 0

test flow-swapped {the other order: setup worse at fast (12.5), hold worse at slow (0.05)} -body {
    set w [work flow_corners_swapped.rpt]
    list [near [fig $w setup_slack_ns] 12.5 1e-9] [near [fig $w hold_slack_ns] 0.05 1e-9]
} -result {1 1}

test flow-negative {negative slack is the worst: -0.25 setup, -0.01 hold} -body {
    set w [work flow_corners_negative.rpt]
    list [near [fig $w setup_slack_ns] -0.25 1e-9] [near [fig $w hold_slack_ns] -0.01 1e-9]
} -result {1 1}

test flow-derate-unequal {late 10 %, early 3 %: the figure is 3 %, not 5 or 10} -body {
    near [fig [work flow_corners_derate_unequal.rpt] derate_pct] 3.0 1e-6
} -result 1

test flow-violations {two DRC entries and 3 antenna nets in the last check: 5} -body {
    fig [work flow_corners_known.rpt flow_drc_two.rpt flow_route_antenna.log] route_violations
} -result 5

test flow-garbled-number {a slack that is not a number fails} -body {
    flowfig::figures [work flow_corners_garbled.rpt]
} -returnCodes error -match glob -result {*is not a number*}

test flow-missing-hold {a corner without its hold slack fails} -body {
    flowfig::figures [work flow_corners_no_fast_hold.rpt]
} -returnCodes error -match glob -result {*no hold slack at corner fast*}

test flow-missing-derate {no early derate line fails} -body {
    flowfig::figures [work flow_corners_no_derate.rpt]
} -returnCodes error -match glob -result {*no early derate line*}

test flow-other-corner {a corner other than slow and fast fails} -body {
    flowfig::figures [work flow_corners_other_corner.rpt]
} -returnCodes error -match glob -result {*unknown corner 'typical'*}

test flow-drc-garbled {a DRC report with a line that is no entry's fails} -body {
    flowfig::figures [work flow_corners_known.rpt flow_drc_garbled.rpt]
} -returnCodes error -match glob -result {*not part of a DRC entry*}

test flow-route-incomplete {a routing log without its completion line fails} -body {
    flowfig::figures [work flow_corners_known.rpt flow_drc_empty.rpt flow_route_incomplete.log]
} -returnCodes error -match glob -result {*did not complete*}

test flow-missing-report {no corner report fails} -body {
    flowfig::figures [work ""]
} -returnCodes error -match glob -result {*no such file*}

test flow-missing-drc {no DRC report fails} -body {
    flowfig::figures [work flow_corners_known.rpt ""]
} -returnCodes error -match glob -result {*no such file*}

test flow-main {main prints the four row figures as name = number and returns 0} -body {
    set out [exec tclsh $script [work flow_corners_known.rpt] 2>@1]
    set got {}
    foreach name {route_violations setup_slack_ns hold_slack_ns derate_pct} {
        regexp -line "^$name = (\\S+)$" $out - v
        lappend got $v
    }
    set got
} -result {0 56.921 0.120 5.00}

test flow-main-bad {main exits non-zero and prints no figure on a bad folder} -body {
    catch {exec tclsh $script [work flow_corners_garbled.rpt]} msg opts
    list [dict get $opts -code] [regexp -line {^\w+ = } $msg]
} -result {1 0}

test flow-main-no-args {main without a folder prints its usage and exits non-zero} -body {
    catch {exec tclsh $script} msg opts
    list [dict get $opts -code] [string match *usage* $msg]
} -result {1 1}

file delete -force $tmp
set failed [expr {$::tcltest::numTests(Failed)}]
cleanupTests
exit [expr {$failed > 0}]
