* Two met5 resistors standing in for the spirals of an extracted LNA

.subckt lna_spiral rfin rfout vdd vss
rgate rfin  gate sky130_fd_pr__res_generic_m5 w=10 l=400
rload vdd   rfout sky130_fd_pr__res_generic_m5 w=8 l=600
rbias gate  vss  10k
cout  rfout vss  1p
.ends lna_spiral
