* ring_netlist_continued.spice: the ports continue on a + line
.subckt ring_case out
+ vss
R1 out vss 1k
.ends ring_case
