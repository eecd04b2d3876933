* Stand-ins whose operating point breaks a bound of the LNA benches
* lna_backfeed pushes 10 mA back into vdd, so the supply current is -9 mA
* with the 1.8 kohm bleed. lna_lifted holds a node 1 V above vdd. Both are
* linear, so the supply ramp finds the same state.

.subckt lna_backfeed rfin rfout vdd vss
rterm   rfin  vss   50
rout    rfout vss   50
rbleed  vdd   vss   1.8k
iback   vss   vdd   10m
.ends lna_backfeed

.subckt lna_lifted rfin rfout vdd vss
rterm   rfin  vss   50
rout    rfout vss   50
rbleed  vdd   vss   1.8k
vlift   lift  vdd   dc 1
rlift   lift  vss   10k
.ends lna_lifted
