* crescent_spiral_n2_d120_w6_s2, extracted by Magic
.subckt crescent_spiral_n2_d120_w6_s2 A B
R0 A B sky130_fd_pr__res_generic_m5 w=6 l=142.5
C0 A B 3.1e-16
C1 A 0 1.2e-15
C2 B 0 1.4e-15
.ends crescent_spiral_n2_d120_w6_s2
