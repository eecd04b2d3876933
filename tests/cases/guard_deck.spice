* op guard test deck
* The guard tests fill it in and run it with the fake ngspice.

.include "@HEADER@"
vsupply vdd 0 dc @VDD@

.control
let ramp = @RAMP@
op
write guard_op.raw
.endc
.end
