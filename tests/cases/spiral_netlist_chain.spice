* crescent_spiral_n3_d150_w5_s2, extracted by Magic
.subckt crescent_spiral_n3_d150_w5_s2 A B
R0 m5_4120_9310r m5_n11250_n5820r sky130_fd_pr__res_generic_m5 w=5 l=131.4
R1 m5_3650_8290r m5_n11250_n5820r sky130_fd_pr__res_generic_m5 w=5 l=124.8
R2 A m5_4120_9310r sky130_fd_pr__res_generic_m5 w=5 l=104.35
R3 m5_3650_8290r m5_n9310_n4120r sky130_fd_pr__res_generic_m5
+ w=5 l=115.9
R4 m5_n9310_n4120r B sky130_fd_pr__res_generic_m5 w=5 l=21.05
Cw0 A B 3.0214e-16
Cw2 A untied_substrate 1.5102e-15
Cw9 m5_3650_8290r untied_substrate 4.1027e-15
Cw10 m5_4120_9310r untied_substrate 4.8815e-15
Cw11 m5_n11250_n5820r untied_substrate 5.2203e-15
Cw15 net_5_n60_m5 net_n30_065_n52_m5 3.3871e-15
Rfloat0 net_5_n60_m5 0 1e15
Rfloat1 m5_n9310_n4120r 0 1e15
Rsubstrate untied_substrate 0 1m
.ends crescent_spiral_n3_d150_w5_s2
