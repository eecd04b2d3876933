* Ideal amplifier standing in for an LNA that meets s21 and nf
* A noiseless gain of 8 behind a 50 ohm input termination drives rfout
* through 50 ohm, and a 20 kohm feedback resistor gives S12.

.subckt lna_amp rfin rfout vdd vss
rterm     rfin  vss   50
eamp      drive vss   rfin vss 8
rout      drive rfout 50
rfeedback rfout rfin  20k
rbleed    vdd   vss   1.8k
.ends lna_amp
