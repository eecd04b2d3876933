* =============================================================================
* crescent_mirror_p_r4_w2_nf2_l2_lc0p5.spice   LVS schematic of the pfet mirror
* =============================================================================
* M2 and M4 are each drawn as four units of M1 and M3. The end dummies of
* every unit are tied to B, so LVS drops them as shorted devices.

.subckt crescent_mirror_p_r4_w2_nf2_l2_lc0p5 IN OUT VC S B
XM1 DREF IN S    B sky130_fd_pr__pfet_01v8 w=2 l=2   m=2
XM2 DOUT IN S    B sky130_fd_pr__pfet_01v8 w=2 l=2   m=8
XM3 IN   VC DREF B sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=2
XM4 OUT  VC DOUT B sky130_fd_pr__pfet_01v8 w=2 l=0.5 m=8
.ends
