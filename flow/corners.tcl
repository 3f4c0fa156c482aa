# Run by the flow's final report step (POST_FINAL_REPORT_TCL), after extraction, with both
# corners loaded: worst setup and hold slack at each corner (every path group, recovery and
# removal included), and the derate that timing used, measured on the worst reg-to-reg path:
# at the slow corner its late arrival with the SDC's derates and with the late derate set to
# 1; at the fast corner the same for the early arrival. Output: $REPORTS_DIR/6_corners.rpt,
# read by flow/figures.tcl; the paths for reading in $REPORTS_DIR/6_corners_paths.rpt.
set rpt [file join $::env(REPORTS_DIR) 6_corners.rpt]
set f [open $rpt w]
puts $f "# ctrl: worst slack per corner (ns) and derate, after routing and extraction"
foreach corner $::env(CORNERS) {
  foreach {kind delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} { error "no $kind path at corner $corner" }
    set slack [get_property [lindex $paths 0] slack]
    puts $f [format "slack %s %s %.4f" $corner $kind $slack]
  }
}
# Paths for reading, with the SDC's derates.
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -corner $corner -format full_clock_expanded \
    >> [file join $::env(REPORTS_DIR) 6_corners_paths.rpt]
}
# The derate: the same paths with the late (early) derate set to 1; run last, as it changes
# the timer's derates.
set regs [all_registers]
proc arrival_of {delay corner from to} {
  set p [lindex [find_timing_paths -path_delay $delay -corner $corner -from $from -to $to -group_path_count 1] 0]
  if {$p eq ""} { error "no reg-to-reg $delay path at corner $corner" }
  set arrival [get_property [lindex [get_property $p points] end] arrival]
  return [list $arrival [get_property $p startpoint] [get_property $p endpoint]]
}
lassign [arrival_of max slow $regs $regs] late sp ep
lassign [arrival_of min fast $regs $regs] early esp eep
set_timing_derate -late 1.0
set_timing_derate -early 1.0
set plain  [lindex [arrival_of max slow $sp $ep] 0]
set eplain [lindex [arrival_of min fast $esp $eep] 0]
puts $f [format "derate late %.6f %.6f %s" $late $plain [get_full_name $ep]]
puts $f [format "derate early %.6f %.6f %s" $early $eplain [get_full_name $eep]]
close $f
puts "corners.tcl: wrote $rpt"
