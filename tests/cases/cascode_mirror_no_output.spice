* mirror whose output cascode is missing

.subckt crescent_mirror_n_r4_w2_nf2_l2_lc0p5 IN OUT VC S B
XM1 DREF IN S    B sky130_fd_pr__nfet_01v8 w=2 l=2   m=2
XM2 DOUT IN S    B sky130_fd_pr__nfet_01v8 w=2 l=2   m=8
XM3 IN   VC DREF B sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2
.ends
