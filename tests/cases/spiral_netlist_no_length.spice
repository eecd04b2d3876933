* crescent_spiral_n3_d150_w5_s2, extracted by Magic
.subckt crescent_spiral_n3_d150_w5_s2 A B
R0 m5_4120_9310r m5_n11250_n5820r sky130_fd_pr__res_generic_m5 w=5 l=131.4
R1 m5_3650_8290r m5_n11250_n5820r sky130_fd_pr__res_generic_m5 w=5 l=124.8
R2 A m5_4120_9310r sky130_fd_pr__res_generic_m5 w=5 l=104.35
R3 m5_3650_8290r m5_n9310_n4120r sky130_fd_pr__res_generic_m5 w=5 l=115.9
R4 m5_n9310_n4120r B sky130_fd_pr__res_generic_m5 w=5
.ends crescent_spiral_n3_d150_w5_s2
