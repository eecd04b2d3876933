* ring_netlist_good.spice: the ring case cell with vss as a port
.subckt ring_case out vss
R1 out vss 1k
.ends ring_case
