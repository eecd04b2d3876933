* ratio 1 mirror in the form of a resistance extraction: split nets, a
* dummy on B and fingers with drain and source swapped

.subckt crescent_mirror_n_r1_w2_nf2_l2_lc0p5 IN OUT VC S B
X0 B__label2xt11 B__label2xt8 B__label2xt10 B__label2xt9 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=2
X1 dref__label0xt0 IN__label4xt7 S__label1xt2 B__label2xt84 sky130_fd_pr__nfet_01v8 ad=0.63 pd=2.63 as=1.26 ps=5.26 w=2 l=2
X2 S__label1xt0 IN__label4xt6 dref__label0xt3 B__label2xt85 sky130_fd_pr__nfet_01v8 ad=1.26 pd=5.26 as=0.63 ps=2.63 w=2 l=2
X3 dout__label3xt12 IN__label4xt5 S__label1xt4 B__label2xt86 sky130_fd_pr__nfet_01v8 ad=0.63 pd=2.63 as=1.26 ps=5.26 w=2 l=2
X4 S__label1xt3 IN__label4xt4 dout__label3xt13 B__label2xt87 sky130_fd_pr__nfet_01v8 ad=1.26 pd=5.26 as=0.63 ps=2.63 w=2 l=2
X5 IN__label4xt1 VC__label6xt5 dref__label0xt1 B__label2xt94 sky130_fd_pr__nfet_01v8 ad=0.63 pd=2.63 as=1.26 ps=5.26 w=2 l=0.5
X6 dref__label0xt2 VC__label6xt4 IN__label4xt0 B__label2xt95 sky130_fd_pr__nfet_01v8 ad=1.26 pd=5.26 as=0.63 ps=2.63 w=2 l=0.5
X7 OUT__label5xt0 VC__label6xt3 dout__label3xt0 B__label2xt96 sky130_fd_pr__nfet_01v8 ad=0.63 pd=2.63 as=1.26 ps=5.26 w=2 l=0.5
X8 dout__label3xt2 VC__label6xt2 OUT__label5xt2 B__label2xt97 sky130_fd_pr__nfet_01v8 ad=1.26 pd=5.26 as=0.63 ps=2.63 w=2 l=0.5
Rw0 S S__label1xt2 3.36116
Rw1 dref__label0xt0 dref__label0xt1 12.5
C0 OUT B 1.2e-15
.ends
