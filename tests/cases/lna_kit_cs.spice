* Common-source nfet_01v8 amplifier standing in for the LNA
* It checks that both benches run with the kit's models and compares the
* two noise figures on a device with correlated noise. The coupling
* capacitors and the input termination are ideal.

.subckt lna_kit_cs rfin rfout vdd vss
rterm   rfin  vss  50
cin     rfin  gate 10p
rbias   gate  bias 10k
rtop    vdd   bias 12k
rbottom bias  vss  8k
xm1     drain gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=8
rload   vdd   drain 400
cout    drain rfout 10p
.ends lna_kit_cs
