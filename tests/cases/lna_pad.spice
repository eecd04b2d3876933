* 6 dB resistive pi pad standing in for the LNA
* The series arm is 37.4 ohm, not the exact 37.5 ohm, so S11 stays small
* but above zero: the rf bench refuses the infinite dB of an exact match.
* rbleed draws VDD / 1.8 kohm from the supply.

.subckt lna_pad rfin rfout vdd vss
rshunt_in  rfin  vss   150
rseries    rfin  rfout 37.4
rshunt_out rfout vss   150
rbleed     vdd   vss   1.8k
.ends lna_pad

* the same pad behind a series L-C tuned to 2.44 GHz
.subckt lna_pad_tuned rfin rfout vdd vss
ltune      rfin  tune  100n
ctune      tune  pad   42.54618367f
rshunt_in  pad   vss   150
rseries    pad   rfout 37.4
rshunt_out rfout vss   150
rbleed     vdd   vss   1.8k
.ends lna_pad_tuned
