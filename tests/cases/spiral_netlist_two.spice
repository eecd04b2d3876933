* LNA input stage with gate and source spirals
.subckt bias_feed out vdd vss
R1 out vss 20k
M1 out out vdd vdd sky130_fd_pr__pfet_01v8 W = 2 L = 0.5
.ends bias_feed

XM1 d1 g1 s1 0 sky130_fd_pr__nfet_01v8 W = 50 L = 0.15 nf=10
R7 g1 rfin_pad sky130_fd_pr__res_generic_m5 W = 4 L = 210.5
R8 s1 m5_220_n40r sky130_fd_pr__res_generic_m5 w=4 l=61.2
R9 m5_220_n40r 0 sky130_fd_pr__res_generic_m5 w=4 l=35.75u
C1 rfin rfin_pad 500f
C2 g1 0 12.5f
C3 m5_220_n40r 0 2.31f
Xbias g1 vdd 0 bias_feed
Vdd vdd 0 1.8
Vin rfin 0 dc 0 ac 1

.control
op
run
.endc
.end
