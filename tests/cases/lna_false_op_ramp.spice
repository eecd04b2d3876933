* LNA powered up by a supply ramp
* The reference for lna_false_op.spice: the supply rises from 0 to 1.62 V in
* 1 us, and the state at 5 us is written out as the ramped state.

.include "@HEADER@"
.include "@NETLIST@"

xdut rfin rfout vdd 0 lna
vsupply vdd   0 dc 0 pwl(0 0 1u 1.62)
rin     rfin  0 50
rout    rfout 0 50

.control
set num_threads=1
set filetype=ascii
tran 10n 5u 4.9u 10n
write ramp_state.raw
quit
.endc
.end
