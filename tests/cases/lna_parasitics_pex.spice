* lna_parasitics_pex.spice: a small netlist in the form of the own R and C
* netlist of tools/pex.tcl, written for tests/lna_parasitics.test. Its wire
* R are chosen so that each path is a short hand sum (see the test).
.subckt lna rfin rfout vdd vss
* devices
X0 x1.t1 g1.t1 s1.t1 vss.t1 sky130_fd_pr__nfet_01v8 ad=1.5 pd=6 as=2.5 ps=8 w=5 l=0.15
X1 s1.t2 g1.t2 x1.t2 vss.t1 sky130_fd_pr__nfet_01v8 ad=2.5 pd=8 as=1.5 ps=6 w=5 l=0.15
X2 d2.t1 vcas.t1 x1.t3 vss.t1 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=10 w=5 l=0.15
X3 rfin.t1 n_in.t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 d2.t2 rfout.t1 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vdd.t1 vss.t2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 vcas.t2 vss.t3 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
* spirals
Rspiral_ls ls.A ls.B sky130_fd_pr__res_generic_m5 w=10 l=100
Cspiral_ls_a ls.A vss 5f
Cspiral_ls_b ls.B vss 5f
Rspiral_lg lg.A lg.B sky130_fd_pr__res_generic_m5 w=10 l=200
Cspiral_lg_a lg.A vss 20f
Cspiral_lg_b lg.B vss 20f
Cspiral_lg_ab lg.A lg.B 3f
Rspiral_ld ld.A ld.B sky130_fd_pr__res_generic_m5 w=10 l=200
Cspiral_ld_a ld.A vss 20f
Cspiral_ld_b ld.B vss 20f
* wires
Rp1 g1 g1.n1 1
Rp2 g1.n1 g1.t1 2
Rp3 g1.n1 g1.t2 2
Rp4 lg.A g1 0.5
Rp5 s1.t1 s1.n1 1
Rp6 s1.t2 s1.n1 1
Rp7 s1.n1 s1 0.25
Rp8 s1 ls.A 0.1
Rp9 ls.B vss.n1 0.75
Rp10 vss.n1 vss 0.5
Rp11 vss.n1 vss.t1 1
Rp12 vss vss.t2 2
Rp13 vss vss.t3 2
Rp14 lg.B n_in.n1 1
Rp15 n_in.n1 n_in.t1 0.5
Rp16 n_in.n1 n_in 0.2
Rp17 d2.t1 d2 0.3
Rp18 d2 ld.B 0.4
Rp19 d2.t2 d2 0.2
Rp20 x1.t1 x1.n1 1
Rp21 x1.t2 x1.n1 1
Rp22 x1.n1 x1.t3 0.5
Rp23 x1.n1 x1 0.1
Rp24 ld.A vdd.n1 0.6
Rp25 vdd.n1 vdd.t1 0.4
Rp26 vdd vdd.n1 0.3
Rp27 vcas.t1 vcas 1
Rp28 vcas.t2 vcas 1
Rp29 rfin.t1 rfin 0.1
Rp30 rfout.t1 rfout 0.1
* capacitors
Cp1 g1.n1 s1.n1 10f
Cp2 g1.t1 vss 20f
Cp3 x1.n1 d2.t1 1e-14
Cp4 s1.t1 vss.t1 2.5e-15
Cp5 rfin n_in.n1 4f
.ends lna
