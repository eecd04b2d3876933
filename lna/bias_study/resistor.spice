* res_xhigh_po segment over temperature
* =============================================================================
* resistor.spice           one core resistor segment at 0.1 V
* =============================================================================

.include header.spice

vbias  top     0       0.1
xr1    top     0       0       sky130_fd_pr__res_xhigh_po_0p69 l=10.685

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let resistance = 0.1 / -i(vbias)
wrdata resistor.dat resistance
.endc

.end
