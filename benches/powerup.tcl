# Post script of the powerup bench: runs benches/tune_start.tcl on tstart.txt (settle_us,
# vtune_v, vdref_v: the tuning loop and the DAC reference from the supply ramp) and
# benches/sinc2_mean.tcl on powerup.txt (mean over clocks 33 to 160 after the controller
# releases rst_n), both in $SIGNOFF_DIR, and prints what they print. Either failing fails it.
if {![info exists ::env(SIGNOFF_DIR)]} { puts stderr "powerup: SIGNOFF_DIR unset"; exit 1 }
set here [file dirname [file normalize [info script]]]
foreach {script data} {tune_start.tcl tstart.txt sinc2_mean.tcl powerup.txt} {
    if {[catch {exec tclsh [file join $here $script] [file join $::env(SIGNOFF_DIR) $data]} out]} {
        puts stderr "powerup: $script: $out"; exit 1
    }
    puts $out
}
