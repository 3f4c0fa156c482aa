# Gate-level Verilog netlist (kit cells, named connections) to an ngspice subcircuit, so that
# the controller's synthesized logic runs as the kit's transistors beside the analog macro.
#
# Usage: tclsh benches/vnet2spice.tcl NETLIST.v CELLS.spice TOP [PREFIX]
#   NETLIST.v    structural Verilog of module TOP: input/output/wire declarations (scalars and
#                [msb:lsb] buses), instances of kit cells with named connections
#                (.PIN(net), .PIN(bus[3]), .PIN(1'b0)), and `assign a = b;` between nets
#   CELLS.spice  the kit's cell netlist: each cell's .subckt line gives its pin order
#   PREFIX       cell-name prefix that marks a kit cell (default sky130_fd_sc_hd__)
# Prints `.subckt TOP <ports in declaration order, bus bits as name_N> vdd vss`, one line per
# instance with its pins in the kit's order, and `.ends`. The cell's supply pins VPWR and VPB
# go to vdd, VGND and VNB to vss. Constants 1'b1 and 1'b0 go to vdd and vss. Nets joined by
# `assign` become one net, named after a port where one is among them. The outputs that
# synthesis leaves open (a tie cell's unused HI or LO, a flip-flop's Q_N) get a net of their
# own, nc_<instance>_<pin>.
# Exits 1, printing the reason on stderr, on a missing file, a statement it cannot read, a cell
# the kit's netlist does not define, a pin that the cell lacks, a cell pin left unconnected
# that is not a supply or one of those outputs, or a module TOP that is not in the file.

namespace eval vnet {
    variable supply {VPWR vdd VPB vdd VGND vss VNB vss}
}

proc vnet::fail {msg} { error "vnet2spice: $msg" }

# Pin order of every .subckt in the kit's netlist whose name starts with prefix.
proc vnet::kit_pins {path prefix} {
    if {![file readable $path]} { fail "cannot read $path" }
    set f [open $path]; set pins [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && [string match $prefix* $name]} {
            dict set pins $name [regexp -all -inline {\S+} $rest]
        }
    }
    close $f
    return $pins
}

# Net name as the subcircuit writes it: bus[3] -> bus_3, escaped \name -> name.
proc vnet::net {n} {
    set n [string trim $n]
    if {$n eq "1'b1" || $n eq "1'h1"} { return vdd }
    if {$n eq "1'b0" || $n eq "1'h0"} { return vss }
    regsub {^\\} $n {} n
    if {[regexp {^([A-Za-z_][A-Za-z0-9_$]*)\s*\[\s*(\d+)\s*\]$} $n -> base bit]} { return ${base}_$bit }
    if {[regexp {^[A-Za-z_][A-Za-z0-9_$.\[\]]*$} $n]} { return [string map {[ _ ] "" . _} $n] }
    fail "cannot read net '$n'"
}

# Union-find over nets joined by assign.
proc vnet::root {n} {
    variable parent
    while {[info exists parent($n)] && $parent($n) ne $n} { set n $parent($n) }
    return $n
}

proc vnet::convert {vpath spath top prefix} {
    variable supply; variable parent
    array unset parent
    set pins [kit_pins $spath $prefix]
    if {[dict size $pins] == 0} { fail "no cell named $prefix* in $spath" }
    if {![file readable $vpath]} { fail "cannot read $vpath" }
    set f [open $vpath]; set text [read $f]; close $f
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {//[^\n]*} $text {} text
    regsub -all {\(\*.*?\*\)} $text {} text
    set m [string first "module $top" $text]
    if {$m < 0} { fail "module $top not found in $vpath" }
    set e [string first endmodule $text $m]
    if {$e < 0} { fail "module $top has no endmodule" }
    set body [string range $text $m [expr {$e - 1}]]
    set stmts [split $body ";"]
    set ports {}; set insts {}; set isport [dict create]
    foreach s [lrange $stmts 1 end] {
        set s [string trim [regsub -all {\s+} $s " "]]
        if {$s eq ""} continue
        if {[regexp {^(input|output|inout|wire)\s+(?:wire\s+|reg\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.+)$} $s -> kind msb lsb names]} {
            foreach name [split $names ,] {
                set name [string trim $name]
                if {$kind eq "wire"} continue
                if {[string index $name 0] eq "\\"} {
                    # escaped identifier (a bit of a split bus, cnt[0]): the net's own mapping
                    set name [net $name]
                } elseif {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $name]} { fail "cannot read declaration '$s'" }
                if {$msb eq ""} { set bits [list $name] } else {
                    set bits {}
                    set step [expr {$msb >= $lsb ? -1 : 1}]
                    for {set i $msb} {1} {incr i $step} { lappend bits ${name}_$i; if {$i == $lsb} break }
                }
                foreach b $bits { lappend ports $b; dict set isport $b 1 }
            }
        } elseif {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $s -> a b]} {
            set a [net $a]; set b [net $b]
            set ra [root $a]; set rb [root $b]
            if {$ra ne $rb} {
                # keep a port (or a supply) as the name of the joined net
                if {[dict exists $isport $rb] || $rb in {vdd vss}} { set parent($ra) $rb } else { set parent($rb) $ra }
            }
        } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $s -> cell iname conns]} {
            if {![dict exists $pins $cell]} { fail "cell $cell (instance $iname) is not in $spath" }
            set c [dict create]
            foreach {- pin n} [regexp -all -inline {\.([A-Za-z0-9_]+)\s*\(\s*([^()]*?)\s*\)} $conns] {
                if {$n eq ""} continue
                dict set c $pin [net $n]
            }
            lappend insts [list $cell $iname $c]
        } else {
            fail "cannot read statement '$s'"
        }
    }
    set out [list ".subckt $top [join $ports] vdd vss"]
    foreach i $insts {
        lassign $i cell iname c
        foreach pin [dict keys $c] {
            if {$pin ni [dict get $pins $cell]} { fail "cell $cell has no pin $pin (instance $iname)" }
        }
        set line [list "x[string map {\\ "" . _ [ _ ] ""} $iname]"]
        foreach pin [dict get $pins $cell] {
            if {[dict exists $c $pin]} { lappend line [root [dict get $c $pin]]
            } elseif {[dict exists $supply $pin]} { lappend line [dict get $supply $pin]
            } elseif {$pin in {HI LO Q_N}} { lappend line "nc_[string trimleft [lindex $line 0] x]_$pin"
            } else { fail "pin $pin of $iname ($cell) is not connected" }
        }
        lappend line $cell
        lappend out [join $line " "]
    }
    lappend out ".ends $top"
    return [join $out "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "vnet2spice.tcl"} {
    if {[llength $argv] < 3 || [llength $argv] > 4} {
        puts stderr "usage: tclsh benches/vnet2spice.tcl NETLIST.v CELLS.spice TOP \[PREFIX\]"; exit 1
    }
    lassign $argv v s top prefix
    if {$prefix eq ""} { set prefix sky130_fd_sc_hd__ }
    if {[catch {vnet::convert $v $s $top $prefix} out]} { puts stderr $out; exit 1 }
    puts $out
}
