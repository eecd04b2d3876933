* =============================================================================
* comparator_kit_mismatch.lib.spice   kit library with known mismatch terms
* =============================================================================
* pfet_01v8_lvt holds the kit's mismatch term with A_VT = 20 mV um, so one
* finger of 4 by 1 um has a sigma of 10 mV. nfet_01v8 holds none, and
* pfet_01v8 holds two.

.lib tt_mm
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.param sw_vth0_sky130_fd_pr__pfet_01v8_lvt=0.01
.param sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=0.02
.param sw_mm_vth0_sky130_fd_pr__pfet_01v8=0.006

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b mult=1
.param l=1 w=1
msky130_fd_pr__pfet_01v8_lvt d g s b plowvt_model l={l} w={w}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l=1 w=1
msky130_fd_pr__nfet_01v8 d g s b nshort_model l={l} w={w}
+ delvto = {0.003}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l=1 w=1
msky130_fd_pr__pfet_01v8 d g s b pshort_model l={l} w={w}
+ delvto = {sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
.endl tt_mm
