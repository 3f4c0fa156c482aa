# Tests of benches/vnet2spice.tcl (gate-level Verilog to an ngspice subcircuit of kit cells).
# Run: tclsh tests/vnet2spice.test   (exits non-zero on any failure)
# Inputs in tests/cases/vnet_*, written by hand:
#   vnet_cells.spice   four cells with the kit's pin orders (dfrtp_1, inv_1, nand2_1, conb_1)
#   vnet_good.v        two flip-flops (pins named out of order, an escaped instance name), an
#                      inverter, a nand with a constant input, a bus output and an assign:
#                      the known answer below, pin for pin
#   vnet_tie.v         a tie cell with its HI output open: a net of its own
#   vnet_unknown_cell.v, vnet_bad_pin.v, vnet_open_pin.v, vnet_garbled.v: must fail
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root benches vnet2spice.tcl]
proc conv {v} { vnet::convert [file join $::cases $v] [file join $::cases vnet_cells.spice] top sky130_fd_sc_hd__ }

test vnet-known {the known netlist, pin for pin in the kit's order; the assign keeps the port's name} -body {
    conv vnet_good.v
} -result ".subckt top clk arst_n q cnt_1 cnt_0 vdd vss
x_2_ clk _0_ arst_n vss vss vdd vdd cnt_0 sky130_fd_sc_hd__dfrtp_1
xu_b_r clk cnt_0 arst_n vss vss vdd vdd cnt_1 sky130_fd_sc_hd__dfrtp_1
x_3_ cnt_0 vss vss vdd vdd _0_ sky130_fd_sc_hd__inv_1
x_4_ cnt_1 vdd vss vss vdd vdd q sky130_fd_sc_hd__nand2_1
.ends top"

test vnet-tie {a tie cell's unused output gets a net of its own} -body { conv vnet_tie.v } \
    -result ".subckt top y vdd vss\nx_0_ vss vss vdd vdd nc__0__HI y sky130_fd_sc_hd__conb_1\n.ends top"

test vnet-unknown-cell {a cell the kit's netlist lacks fails} -body { conv vnet_unknown_cell.v } \
    -returnCodes error -match glob -result {*sky130_fd_sc_hd__xor2_1*not in*}
test vnet-bad-pin {a pin the cell lacks fails} -body { conv vnet_bad_pin.v } \
    -returnCodes error -match glob -result {*has no pin Z*}
test vnet-open-pin {a signal pin left open fails} -body { conv vnet_open_pin.v } \
    -returnCodes error -match glob -result {*pin Y of _0_*not connected*}
test vnet-garbled {a statement it cannot read fails} -body { conv vnet_garbled.v } \
    -returnCodes error -match glob -result {*cannot read statement*}
test vnet-missing {a missing file fails} -body { conv vnet_none.v } \
    -returnCodes error -match glob -result {*cannot read*}
test vnet-no-module {a file without the module fails} -body {
    vnet::convert [file join $::cases vnet_good.v] [file join $::cases vnet_cells.spice] other sky130_fd_sc_hd__
} -returnCodes error -match glob -result {*module other not found*}

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed > 0} { exit 1 }
