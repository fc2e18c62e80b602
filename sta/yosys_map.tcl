# ----------------------------------------------------------------------------
# yosys_map.tcl : map the readers check design onto one library
# ----------------------------------------------------------------------------

set liberty $::env(LIBERTY)
set netlist $::env(NETLIST)
set design  [file join [file dirname [info script]] yosys_map.v]

# Demote the latch warning of the one intended latch, because Yosys warns on
# every inferred latch, always_latch or not; any other warning still counts.
yosys logger -nowarn {^Latch inferred for signal `.yosys_map\..latched' }

# design and library cells
yosys read_liberty -lib $liberty

# black boxes of pending cells left out of the library
if {[info exists ::env(BLACK_BOXES)] && $::env(BLACK_BOXES) ne ""} {
    yosys read_verilog -lib $::env(BLACK_BOXES)
}
yosys read_verilog -sv $design
yosys synth -top yosys_map

# Gate only groups of two or more flops, so that the lone enable flop keeps
# its enable and maps onto the enable-flop cell.
yosys clockgate -liberty $liberty -min_net_size 2

# sequential mapping
yosys dfflibmap -liberty $liberty
yosys opt_clean

# mapped netlist
yosys write_verilog -noattr $netlist.v
yosys write_json $netlist.json
