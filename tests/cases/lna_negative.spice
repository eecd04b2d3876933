* Resistive pi pad with a negative resistance at its input near 5 GHz
* A noiseless VCCS stands in for the negative resistor, in series with
* 1 nH and 1.0132 pF that resonate at 5 GHz. At resonance the branch is a
* conductance -1/RN across rfin, and K falls from 2.12 to its lowest value.
* lna_unstable (RN = 82 ohm) lies just past K = 1 and lna_stable
* (RN = 84.5 ohm) just inside it.

.subckt lna_unstable rfin rfout vdd vss
lbranch    rfin   branch 1n
cbranch    branch gain   1.0132118364p
gnegative  gain   vss    gain vss -12.195121951m
rshunt_in  rfin   vss    150
rseries    rfin   rfout  37.4
rshunt_out rfout  vss    150
rbleed     vdd    vss    1.8k
.ends lna_unstable

.subckt lna_stable rfin rfout vdd vss
lbranch    rfin   branch 1n
cbranch    branch gain   1.0132118364p
gnegative  gain   vss    gain vss -11.834319527m
rshunt_in  rfin   vss    150
rseries    rfin   rfout  37.4
rshunt_out rfout  vss    150
rbleed     vdd    vss    1.8k
.ends lna_stable
