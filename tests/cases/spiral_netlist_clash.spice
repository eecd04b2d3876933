* two spirals beside nets named like the inserted nodes
.subckt spiral_pair A B P Q
R0 A B sky130_fd_pr__res_generic_m5 w=6 l=142.5
R1 P Q sky130_fd_pr__res_generic_m5 w=6 l=88.0
C0 A_lmain 0 1f
C1 a_lmain_1 0 1f
Lpad P Q 1n
.ends spiral_pair
