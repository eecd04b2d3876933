* ring_netlist_other_cell.spice: another cell with vss as a port
.subckt ring_other out vss
R1 out vss 1k
.ends ring_other
