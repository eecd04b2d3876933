* =============================================================================
* pair_standin.spice       known capacitors in place of the test pair
* =============================================================================
* Two 10 kohm resistors carry the tail current from S to the drains and put
* S at 1.16 V. The driven drain moves S by half its swing through them,
* which adds a real current only, so the bench must read exactly 24 fF at DA
* (to the well) and 20 fF at DB (to its gate), an imbalance of +20 %.

.subckt crescent_pair_plvt_w4_nf4_l0p5 DA DB GA GB S B
ra S  DA 10k
rb S  DB 10k
ca DA B  24f
cb DB GB 20f
.ends
