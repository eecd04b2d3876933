* crescent_spiral_n2_d100_w4_s2 with a stub off its winding
.subckt crescent_spiral_n2_d100_w4_s2 A B
R0 A m5_3811_8800r sky130_fd_pr__res_generic_m5 w=4 l=93.59
R1 m5_3811_8800r B sky130_fd_pr__res_generic_m5 w=4 l=117.65
R2 m5_3811_8800r m5_3314_7838r sky130_fd_pr__res_generic_m5 w=4 l=20.1
C0 m5_3314_7838r 0 1.1f
.ends crescent_spiral_n2_d100_w4_s2
