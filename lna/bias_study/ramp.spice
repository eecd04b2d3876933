* supply ramp start-up of the LNA bias
* =============================================================================
* ramp.spice               start-up on a supply ramp from zero
* =============================================================================
* The driver supplies header.spice, dut.spice and ramp_settings.spice, which
* holds the ramp time (ramp), the integration method and the .tran line.

.include header.spice
.include dut.spice
.include ramp_settings.spice

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------

vdd    vdd     0       pwl(0 0 {ramp} {vdd})
xrg1   vb1     gate_a  0       sky130_fd_pr__res_xhigh_po_0p69 l=2.115
xrg2   gate_a  gate_b  0       sky130_fd_pr__res_xhigh_po_0p69 l=2.115
xrg3   gate_b  gate1   0       sky130_fd_pr__res_xhigh_po_0p69 l=2.115
xm1    drain1  gate1   source1 0  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100
rls    source1 rest1   sky130_fd_pr__res_generic_m5 w=10 l=876.39
rrest  rest1   0       1.0172
xm2    vdd     vcas    drain1  0  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100

* The tran line is in ramp_settings.spice. uic with no .ic starts every node
* and capacitor at zero, which is the state the start-up circuit must leave.
.control
set num_threads=1
set wr_singlescale
save v(vdd) v(vb1) v(vcas) i(vdd) @m.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmsu_1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]
run
wrdata ramp.dat v(vdd) v(vb1) v(vcas) i(vdd) @m.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbias.xmsu_1.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]
.endc

.end
