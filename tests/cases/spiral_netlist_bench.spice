* one spiral as a single kit met5 resistor
.subckt spiral_bench A B
R0 A B sky130_fd_pr__res_generic_m5 w=4 l=112
.ends spiral_bench
