* spiral model test library with its own resistor coefficients
* The tt section takes its sheet values from spiral_model_good_params.spice.

.lib tt
.param corner_factor=1
.include spiral_model_good_params.spice
.model sky130_fd_pr__res_generic_m5 r tc1 = {2.0e-3} tc2 = {0.0} rsh = {sheet_m5} dw = {"-sw_m5_dw/2-m5_dw/2"} tref = 30
.model sky130_fd_pr__res_generic_m4 r tc1 = {3.0e-3} tc2 = {0.0} rsh = {0.1} dw = {0.0} tref = 30
.model mrcvia4 r tc1 = {0.0} tc2 = {0.0} res = {rcvia4} tref = 30
.endl tt

.lib ss
.include spiral_model_no_such_params.spice
.endl ss
