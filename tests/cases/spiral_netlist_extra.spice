* crescent_spiral_n2_d120_w6_s2 with a met5 strap beside it
.subckt crescent_spiral_n2_d120_w6_s2 A B
R0 A B sky130_fd_pr__res_generic_m5 w=6 l=142.5
R5 A strap sky130_fd_pr__res_generic_m5 w=4 l=3
C0 A B 3.1e-16
C1 strap 0 0.4f
.ends crescent_spiral_n2_d120_w6_s2
