* spiral model test library with a met5 model parameter that the model cannot apply
.lib tt
.option scale=1.0u
.model sky130_fd_pr__res_generic_m5 r tc1 = {3.5e-3} tc2 = {0.0} tce = {1e-3} rsh = {0.0275} dw = {0.0} tref = 30
.model sky130_fd_pr__res_generic_m4 r tc1 = {3.0e-3} tc2 = {0.0} rsh = {0.046} dw = {0.0} tref = 30
.model mrcvia4 r tc1 = {0.0} tc2 = {0.0} res = {0.38} tref = 30
.endl tt
