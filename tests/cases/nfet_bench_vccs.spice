* Small-signal stand-in for the nfet bench, with a closed-form fmax.
* Rg = 10 ohm, Cgs = 50 fF, gm = 50 mS, gds = 5 mS and no Cgd give
* fT = gm / (2 pi Cgs) = 159.15 GHz and fmax = fT / (2 sqrt(Rg gds)) = 355.9 GHz.

.subckt nfet_vccs D G S B
rg  G gi 10
cgs gi S 50f
gm  D S gi S 50m
rds D S 200
.ends nfet_vccs
