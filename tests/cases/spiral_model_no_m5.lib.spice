* spiral model test library without the met5 resistor model
.lib tt
.option scale=1.0u
.model sky130_fd_pr__res_generic_m4 r tc1 = {3.0e-3} tc2 = {0.0} rsh = {0.046} dw = {0.0} tref = 30
.model mrcvia4 r tc1 = {0.0} tc2 = {0.0} res = {0.38} tref = 30
.endl tt
