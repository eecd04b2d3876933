* =============================================================================
* crescent_spiral_n2_d160_w10_s2.spice   LVS schematic of a spiral test cell
* =============================================================================
* About 1 nH. Magic extracts the rm5 pieces of the winding in series, and l
* is their centre-line length (rm5_length of crescent::spiral_geometry). The
* slope -1 diagonals are plain met5 joints and are not part of l.

.subckt crescent_spiral_n2_d160_w10_s2 A B
R1 A B sky130_fd_pr__res_generic_m5 w=10 l=671.37
.ends
