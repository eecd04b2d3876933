* spiral model test parameters
.option scale=1.0u
.param sw_m5_dw = {0.0+corner_factor*0.0}
.param
+ sheet_m5 = 0.05
+ m5_dw = -0.2u  rcvia4 = 1.0
