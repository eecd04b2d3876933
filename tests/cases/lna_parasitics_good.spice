* lna_parasitics_good.spice: a small netlist in the form that signoff extract
* writes, written for tests/lna_parasitics.test
.subckt lna rfin rfout vdd vss
X0 x1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=1.5 pd=6 as=2.5 ps=8 w=5 l=0.15
X1 s1 g1 x1 vss sky130_fd_pr__nfet_01v8 ad=2.5 pd=8 as=1.5 ps=6 w=5 l=0.15
X2 d2 vcas x1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=10 w=5 l=0.15
X3 rfin n_in sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 d2 rfout sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vdd vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 vcas vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
R0 n_in j1 sky130_fd_pr__res_generic_m5 w=10 l=100
R1 j1 g1 sky130_fd_pr__res_generic_m5 w=10 l=100
C0 g1 s1 10f
C1 g1 vss 20f
C2 body g1 30f
C3 body vss 60f
C4 j1 vss 5f
C5 x1 d2 1e-14
C6 s1 vss 2.5e-15
C7 rfin n_in 4f
Rfloat0 body 0 1e15
.ends lna
