* linear resistors in place of the nfet and pfet test mirrors

.subckt crescent_mirror_n_r4_w2_nf2_l2_lc0p5 IN OUT VC S B
RIN  IN  S  20k
ROUT OUT IN 10k
.ends

.subckt crescent_mirror_p_r4_w2_nf2_l2_lc0p5 IN OUT VC S B
RIN  IN  S  20k
ROUT OUT IN 95k
.ends
