* ring_netlist_no_port.spice: vss is an inner net, not a port
.subckt ring_case out vdd
R1 out vss 1k
R2 vss vdd 1k
.ends ring_case
