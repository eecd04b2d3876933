* operating point of the LNA input stage and its bias
* =============================================================================
* op.spice                 bias operating point with M1 and M2
* =============================================================================
* The driver supplies header.spice (corner, temperature, vdd) and dut.spice
* (the reference under study, instantiated as xbias).

.include header.spice
.include dut.spice

* -----------------------------------------------------------------------------
* Input stage
* -----------------------------------------------------------------------------
* M1's source reaches vss through the DC resistance of Ls (its res_generic_m5
* and the rest of its series R from lna/spirals.list), and M2's drain is at vdd.

vdd    vdd     0       {vdd}
xrg1   vb1     gate_a  0       sky130_fd_pr__res_xhigh_po_0p69 l=2.115
xrg2   gate_a  gate_b  0       sky130_fd_pr__res_xhigh_po_0p69 l=2.115
xrg3   gate_b  gate1   0       sky130_fd_pr__res_xhigh_po_0p69 l=2.115
xm1    drain1  gate1   source1 0  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100
rls    source1 rest1   sky130_fd_pr__res_generic_m5 w=10 l=876.39
rrest  rest1   0       1.0172
xm2    vdd     vcas    drain1  0  sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=100

* Both references name their inner nets and devices alike, so the probes
* below hold for either.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd       = -i(vdd)
let id1       = @m.xm1.msky130_fd_pr__nfet_01v8[id]
let gm1       = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
let vds1      = v(drain1) - v(source1)
let vdsat1    = @m.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let id2       = @m.xm2.msky130_fd_pr__nfet_01v8[id]
let idref     = @m.xbias.xmr.msky130_fd_pr__nfet_01v8[id]
let pullup    = @m.xbias.xmsu_1.msky130_fd_pr__pfet_01v8[id]
let injector  = @m.xbias.xmsi.msky130_fd_pr__nfet_01v8[id]
let bias_vb1  = v(vb1)
let bias_cas  = v(vcas)
let mp1_vsd   = v(vdd) - v(xbias.core)
let mp1_vdsat = @m.xbias.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mn2_vds   = v(xbias.pgate) - v(xbias.rtop)
let tail_gap  = v(drain1) - v(source1) - v(xbias.tail)
let vs1       = v(source1)
wrdata op.dat idd id1 gm1 vds1 vdsat1 id2 pullup injector bias_vb1 bias_cas mp1_vsd mp1_vdsat mn2_vds tail_gap vs1 idref
.endc

.end
