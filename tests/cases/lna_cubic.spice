* Memoryless cubic amplifier standing in for the LNA
* rfin is a 50 ohm termination, and the source y = 4 x - 160 x^3 of
* x = V(rfin) drives rfout through 50 ohm. lna_linear is the same without
* the cubic term and shows the numerical floor of the products.

.subckt lna_cubic rfin rfout vdd vss
rterm  rfin  vss   50
bcubic drive vss   v = 4 * v(rfin, vss) - 160 * v(rfin, vss) * v(rfin, vss) * v(rfin, vss)
rout   drive rfout 50
rbleed vdd   vss   1.8k
.ends lna_cubic

.subckt lna_linear rfin rfout vdd vss
rterm  rfin  vss   50
blinear drive vss  v = 4 * v(rfin, vss)
rout   drive rfout 50
rbleed vdd   vss   1.8k
.ends lna_linear
