* =============================================================================
* xres_serpentine_model_good_devices.spice   generic device of the known library
* =============================================================================

.param li_dw = 0.0u
.model sky130_fd_pr__res_generic_l1 r tc1 = 0.0 tc2 = 0.0 rsh = {sw_rl1} dw = {"-sw_rl1_dw/2-li_dw/2"} tref = 30

.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
* Effective length and width
+
.param  leff = {l-0.1}
+ weff = {w-0.05+2*sw_polycd}
+ bp2 = -0.1228
+ bq2 = 1.304
* Resistor head and body
+ rhead0 = {100.0/(weff-0.05*max(0.69-w,0)+1.0)}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.05*max(0.69-w,0))} ;  crowding term
+ Efac = {1/leff}
+ rhead = {rhead0*sw_poly_head_res*(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}

rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1-bp2+bp2*sqrt(1+(bq2*abs(v(t1,t2))*Efac)**2))}

.model resbody r tc1 = {-1e-3} tc2 = 0.0 tnom = 25
.model reshead r tc1 = 1e-3 tc2 = 0.0 tnom = 25
.ends sky130_fd_pr__res_xhigh_po

.include xres_serpentine_model_good_sizes.spice
