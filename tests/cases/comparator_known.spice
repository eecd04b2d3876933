* Behavioural comparators with known figures, for the comparator benches
* =============================================================================
* comparator_known.spice   ideal comparators standing in for the StrongARM
* =============================================================================
* known_latch decides 1 when inp - inn lies above vos. Its latch nodes sit at
* vdd while the clock is low, and the losing one follows the clock down. A
* conductance of 1 pF / tau, which turns on within about a picosecond as clk
* crosses 0.9 V (half of the tests' 1.8 V), charges 1 pF towards the
* decision, and the outputs follow that level. Each output therefore
* crosses half of vdd tau ln 2 after the clock does: 0.3466 ns at the
* default tau of 0.5 ns. The tail node sits at 15/18 of vdd, 0.3 V under it
* at 1.8 V. With stuck = 1 the latch nodes hold their evaluated levels
* through the reset, and with resolve = 0 they never fall.

.subckt known_latch inp inn clk outp outn vdd vss latch_p latch_n tail
+ vos=0 tau=0.5n stuck=0 resolve=1
bdecide decide vss v = (v(inp) - v(inn) > vos) ? 1 : 0
bphase  phase  vss v = v(clk) / max(v(vdd), 0.1)
blp     latch_p vss v = v(vdd) * (1 - resolve * max(v(phase), stuck) * (1 - v(decide)))
bln     latch_n vss v = v(vdd) * (1 - resolve * max(v(phase), stuck) * v(decide))
bsample decide held i = (v(decide) - v(held)) * 1p / tau * (1 + tanh((v(clk) - 0.9) / 0.01)) / 2
rleak   decide held 1e12
chold   held   vss 1p
boutp   outp   vss v = v(vdd) * v(held)
boutn   outn   vss v = v(vdd) * (1 - v(held))
rtop    vdd    tail 3k
rbottom tail   vss 15k
.ends known_latch

* offsets of 7 mV, 60 mV and 150 mV (beyond the search range)
.subckt offset_7mv inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=7m
.ends offset_7mv

.subckt offset_60mv inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=60m
.ends offset_60mv

.subckt offset_150mv inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=150m
.ends offset_150mv

.subckt offset_minus_150mv inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=-150m
.ends offset_minus_150mv

* outputs and latch nodes swapped
.subckt swapped inp inn clk outp outn vdd vss
xlatch inp inn clk outn outp vdd vss latch_n latch_p tail known_latch vos=7m
.ends swapped

* latch nodes that hold through the reset, and that never fall
.subckt stuck inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=7m stuck=1
.ends stuck

.subckt unresolved inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=7m resolve=0
.ends unresolved

* decision times of 0.3466 ns and 0.6931 ns, and an offset beyond the 10 mV
* overdrive
.subckt delay_347ps inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=0 tau=0.5n
.ends delay_347ps

.subckt delay_693ps inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=0 tau=1n
.ends delay_693ps

.subckt offset_15mv inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=15m
.ends offset_15mv

* A clock coupling of 0.1 fF into inp and 0.2 fF into inn, each node with
* 100 fF in all. Through 10 kohm (tau = 1 ns) a 1.8 V edge of 100 ps lifts
* an input by R Cc (1.8 V / 100 ps) (1 - exp(-0.1)): 1.7129 mV at inp and
* 3.4259 mV at inn.
.subckt coupled inp inn clk outp outn vdd vss
ccp    clk inp 0.1f
cgp    inp vss 99.9f
ccn    clk inn 0.2f
cgn    inn vss 99.8f
rbleed vdd vss 18k
routp  outp vss 1meg
routn  outn vss 1meg
.ends coupled

.subckt coupled_swapped inp inn clk outp outn vdd vss
xcoupled inn inp clk outp outn vdd vss coupled
.ends coupled_swapped

* a comparator with a port missing
.subckt no_clock inp inn outp outn vdd vss
rbleed vdd vss 18k
.ends no_clock

* operating points that break the bench's bounds: 1 mA fed back into the
* supply, which leaves -0.9 mA, and a node half a volt above the supply
.subckt backfeed inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=7m
ifeed  vss vdd dc 1m
.ends backfeed

.subckt lifted inp inn clk outp outn vdd vss
xlatch inp inn clk outp outn vdd vss latch_p latch_n tail known_latch vos=7m
blift  lift vss v = v(vdd) + 0.5
rlift  lift vss 1k
.ends lifted
