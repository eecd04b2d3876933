# StrongARM comparator with preamp

## 1. Design

The comparator slices the envelope detector's output of the wake-up receiver. A pfet_01v8_lvt input pair on NMOS diode loads amplifies the input about three times and shifts it to near 0.9 V, where the NMOS inputs of a StrongARM latch are well on. The latch evaluates while `clk` is high and is reset while it is low. Two inverters buffer its nodes into a NOR output latch, which holds the decision through the reset. The preamp's tail is two units of an lvt diode that carries the current of a res_xhigh_po serpentine, so the preamp current follows the supply only through the diode's Vsg.

The schematic is `comparator/strongarm/strongarm.spice` (subcircuit `comparator`). It is not generated, and `tests/comparator_sizing.test` holds its values to `comparator/strongarm/sizing.out`. Every element is a kit device, and every finger of a matched device is its own instance, so that each finger draws its own mismatch as it will in the extracted layout. The layout is not drawn yet.

The ports are listed below.

| port | direction | function |
|---|---|---|
| `inp`, `inn` | input | differential input, common mode 0.7 V |
| `clk` | input | high evaluates, low resets, 10 MHz |
| `outp`, `outn` | output | decision, `outp` high when `inp` lies above `inn`, held through the reset |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

The benches also probe three inner nets, which the layout must label: `latch_p` and `latch_n` (the latch nodes, both at `vdd` in reset, `latch_n` falling when `inp` wins) and `tail` (the source of the input pair).

An output latch driven from the latch nodes directly held 3.1 mV of hysteresis in a trial, because its gate capacitance follows the last decision and loads the two latch nodes unequally. With the inverters, whose outputs are both low at every clock edge, the residue is within 0.08 mV.

## 2. Sizing

`comparator/strongarm/sizing.tcl` (`make comparator-sizing`) sizes the preamp from ngspice operating points and writes `sizing.out`. It runs one ngspice deck for each process with the resistor and capacitor corner that `signoff` gives it, at the nine binding points, at ss, 1.62 V, -40 degC and at ff, 1.62 V, 85 degC. The steps are these:

1. The bias diode's Vsg at 7 uA (tt, 1.8 V) sets the resistor, 156.9 kohm in four res_xhigh_po_0p69 segments of 12.435 um, taken from the library's resistor model.
2. Each candidate load width is simulated, and the narrowest whose pair keeps a Vsd of at least 0.15 V at every point is taken (1.6 um at L = 4 um). The hot crossing decides it: at 1.4 um the pair's Vsd falls to 0.131 V at ff, 85 degC.
3. The tail Vds at ss, 1.62 V, -40 degC must be at least 0.15 V, or the sizing stops.
4. The offset sigma of each matched pair is read from the kit's `delvto` of the device, evaluated at AGAUSS = 1 and 0 (the kit's nfet_01v8 scales its whole `delvto`, mismatch included, by a size factor). The preamp pair counts directly, the loads through gm_load / gm_pair and the latch input pair through the preamp's gain, all at tt, 1.62 V, and their RSS must stay within the budget of 5.5 mV.

The chosen sizes are listed below.

| device | kit device | size (um) | count |
|---|---|---|---|
| input pair, each side | pfet_01v8_lvt | w 16, l 1 | 4 fingers |
| diode loads | nfet_01v8 | w 1.6, l 4 | 1 each |
| bias diode and tail unit | pfet_01v8_lvt | w 4, l 1 | 1 and 2 |
| bias resistor | res_xhigh_po_0p69 | l 12.435 | 4 in series |
| clock device | nfet_01v8 | w 8, l 0.15 | 1 |
| latch inputs, each side | nfet_01v8 | w 2, l 0.3 | 2 fingers |
| cross-coupled pairs | nfet_01v8, pfet_01v8 | w 2, l 0.3 | 2 each |
| reset devices | pfet_01v8 | w 1, l 0.15 | 4 |
| buffers | pfet_01v8, nfet_01v8 | w 1 and 0.5, l 0.15 | 2 each |
| NOR latch | pfet_01v8, nfet_01v8 | w 4 and 1, l 0.15 | 4 each |

The preamp's operating points from `sizing.out` (commit f1b608e) are listed below. The current is that of each side, and the gain is the differential gain of an operating point with 1 mV at the input.

| point | current (uA) | tail Vds (V) | pair Vsd (V) | output common mode (V) | gain |
|---|---|---|---|---|---|
| tt, 1.62 V | 5.61 | 0.370 | 0.349 | 0.901 | 2.90 |
| tt, 1.80 V | 6.80 | 0.509 | 0.352 | 0.939 | 3.19 |
| tt, 1.98 V | 7.96 | 0.653 | 0.355 | 0.973 | 3.44 |
| ss, 1.62 V | 4.45 | 0.311 | 0.426 | 0.884 | 2.68 |
| ss, 1.98 V | 6.52 | 0.591 | 0.435 | 0.955 | 3.24 |
| ff, 1.62 V | 7.12 | 0.427 | 0.269 | 0.924 | 3.08 |
| ff, 1.98 V | 9.85 | 0.713 | 0.270 | 0.998 | 3.56 |
| ss, 1.62 V, -40 degC | 3.68 | 0.214 | 0.541 | 0.865 | 2.41 |
| ff, 1.62 V, 85 degC | 7.83 | 0.504 | 0.164 | 0.953 | 2.72 |

The plan asked for a preamp gain of about 5. With diode loads the gain is about the pair's gm/ID times half the loads' overdrive, and narrower loads raise it to at most 3.9 at tt, 1.8 V (1.0 um), while they lift the output common mode towards the pair's source. At 1.2 um the pair's Vsd at ff, 85 degC, 1.62 V falls to 0.093 V and the gain there to 1.6, and at 1.0 um to 0.055 V and 0.7. The loads are therefore sized for the hot crossing, and the gain is 2.7 to 3.6 at the binding points. The offset budget still holds with the latch referred through that gain.

The predicted offset at tt, 1.62 V is listed below against the budget.

| contribution | sigma of the pair's Vt difference (mV) | referred to the input (mV) |
|---|---|---|
| input pair | 1.925 | 1.925 |
| diode loads (gm_load / gm_pair = 0.320) | 2.131 | 0.683 |
| latch input pair (gain 2.90) | 6.204 | 2.137 |
| RSS | | 2.956, budget 5.5 |

The cross-coupled pairs of the latch are not predicted. The 40-sample Monte Carlo of section 4 reads 3.053 mV, 1.033 times the prediction, and `make check-offset-prediction` (`tools/offset_prediction.py`) fails when the two differ by more than 35 %.

The latch input was first drawn at L = 0.5 um with a 4 um clock device and NOR gates of 2 and 0.5 um. That version read a decision time of 0.955 ns at ss, 1.62 V, against the stretch row's 1 ns before any layout capacitance, and a predicted sigma of 2.53 mV. At L = 0.3 um with the clock device and NOR gates doubled it reads 0.696 ns for 0.43 mV more predicted sigma, and the kickback at ff fell from 3.84 to 2.41 mV.

## 3. Testbenches

Each testbench is a Tcl command (`comparator/strongarm/benches/NAME.tcl`) that fills in its deck (`NAME.spice`), runs all of its analyses in one ngspice process with one thread, and judges the results. Each starts from an operating point with the clock low, and `benchkit::run_powered` checks it: a supply current above zero and below 1 mA (the preamp and bias draw about 21 uA at tt and 30 uA at ff, 1.98 V, and an output latch held half-way under 0.3 mA), and every node within 0.1 V of the rails. A point that breaks a bound is run again from a supply ramp, and fails when it breaks it there too. The clock has 100 ps edges, rises at half a period and is high for half a period. Each output carries 10 fF.

The testbenches are listed below.

| bench | method | figures |
|---|---|---|
| `offset` | 18 transients from their own operating points, each a reset and two clock cycles: -100 mV, +100 mV, then 16 halvings of the range that holds the trip point | `vos_mv`, the middle of the last range; `tail_vds_v`, vdd less the pair's source at the operating point |
| `decision` | one transient of 16 cycles of +10 and -10 mV (1 0 0 1 1 0 1 0 0 0 1 1 1 0 1 0), each input changing a quarter period into the reset | `wrong`; `t_ns`, the longest time from the clock's crossing of vdd / 2 to the later of the two outputs' crossings, over the ten cycles that turn the outputs over |
| `kickback` | one transient of three cycles with 5 mV either side of the common mode, each input driven through 10 kohm | `kick_mv`, the largest departure of either input from its source |

The offset bench fails when the two ends decide alike (the offset lies outside +-100 mV) or the wrong way round, and when any step's latch nodes are not both above 0.9 vdd at the end of a reset, are not 0.8 vdd apart at the end of an evaluation, or leave outputs that are not above 0.9 and under 0.1 vdd in agreement with them. The second cycle of a step decides. Each step's input is echoed as a code of 2^15 to the end of the range, because `echo` keeps six digits, and the bench checks that every step lies at the middle of the range that the decisions before it left. The operating point of the supply ramp ignores the deck's `.nodeset`, so on that path the output latch starts at its metastable point. On the nominal schematic, which is exactly symmetric, the step at exactly 0 mV then stays unresolved and the run fails; this was seen in a trial run of the ramp path at ff, 1.62 V, 85 degC, and no run of the sign-off took that path (all 61 held their bounds at the first operating point). The decision bench fails when fewer than two rising and two falling output edges were timed. A cycle whose outputs are no decision counts as wrong. The decision and kickback decks hold a source that sets a time point every 10 ps for 1.2 ns after each timed clock edge; left alone, ngspice stepped about 100 ps across the output edges and read the known delay of section 4 30 ps long.

## 4. Proof and figures

The benches are proved in `tests/comparator_benches.test` on behavioural comparators in `tests/cases/comparator_known.spice`, whose latch nodes, outputs and tail node follow ideal sources. The known answers are listed below.

| case | known answer | bench reads |
|---|---|---|
| offset 7 mV | 7 mV | within 0.1 mV |
| offset 60 mV | 60 mV | within 0.1 mV |
| offset 150 mV, -150 mV | outside the range | exits non-zero |
| outputs swapped | wrong sense | exits non-zero |
| latch that does not reset, that does not resolve | no decision | exits non-zero |
| decision time constant 0.5 ns and 1 ns | tau ln 2: 0.3466 and 0.6931 ns | within 2 ps |
| coupling 0.1 fF into inp and 0.2 fF into inn, 100 fF each, 10 kohm | 3.4259 mV at inn, in either order | within 0.5 % |

The file also holds the search, level, table and bound cases just past each limit. `tclsh tests/comparator_benches.test` passed 50 of 50 at commit f1b608e, and `tests/comparator_sizing.test` 21 of 21, among them the headroom assertion at 0.15 and 0.1499 V and a fresh sizing run against the committed `sizing.out`.

The figures on the schematic are listed below, from `signoff run signoff/comparator.toml` at commit 3d4892a (the circuit is unchanged since 8f76538). The Monte Carlo holds 40 fixed-seed samples at tt, 1.62 V.

| row | limit | worst | where | margin |
|---|---|---|---|---|
| offset (mean +- 3 sigma) | within +-24 mV | -9.05 to +9.26 mV | tt, 1.62 V | 14.7 mV |
| offset_sigma | at most 8 mV | 3.053 mV | tt, 1.62 V | 4.95 mV |
| offset_nominal | within +-3 mV | -0.072 to +0.072 mV | tt, 1.98 V and ss, 1.62 V | 2.93 mV |
| decisions | 0 wrong | 0 at all nine points | | met |
| decision_time (stretch) | at most 1 ns | 0.696 ns | ss, 1.62 V | 0.304 ns |
| kickback (stretch) | at most 5 mV | 2.413 mV | ff, 1.98 V | 2.59 mV |

The offset and decision time at every point are listed below.

| point | offset (mV) | decision time (ns) |
|---|---|---|
| tt, 1.62 V | 0.0015 | 0.541 |
| tt, 1.80 V | 0.0015 | |
| tt, 1.98 V | -0.0717 | 0.363 |
| ss, 1.62 V | 0.0717 | 0.696 |
| ss, 1.80 V | -0.0168 | |
| ss, 1.98 V | 0.0259 | 0.457 |
| ff, 1.62 V | 0.0015 | 0.432 |
| ff, 1.80 V | 0.0015 | |
| ff, 1.98 V | -0.0015 | 0.302 |

The kickback reads 1.288 mV at tt, 0.870 mV at ss and 2.413 mV at ff. Every row is met on the schematic, and `signoff` lists the four binding rows as failing only because the cell has no layout, so they stand in `signoff/pending` with these figures.

## 5. Crossings and run time

The three benches were run once on the schematic, outside CI, at two crossings with `signoff`'s ss and ff headers and the temperature changed (at commit 8f76538). The results are listed below.

| crossing | offset (mV) | tail Vds (V) | wrong | decision time (ns) | kickback (mV) |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 degC | 0.102 | 0.214 | 0 | 0.894 | 0.685 |
| ff, 1.62 V, 85 degC | 0.0015 | 0.504 | 0 | 0.414 | 4.944 |

The kickback at ff, 85 degC comes within 0.06 mV of the stretch row's 5 mV. The Monte Carlo was not run at the crossings, and the crossing study as a whole is still open.

One offset run of a Monte Carlo sample at tt, 1.62 V on the schematic took 2.6 to 3.1 s on one core (three runs, `taskset -c 5`), all 18 steps in one ngspice process. The whole `signoff run signoff/comparator.toml` (49 offset, 9 decision and 3 kickback runs) took 48 s on four cores. `.ci/run` on a clean clone at commit f1b608e, under `env -i` and pinned to two cores (`taskset -c 4,5`), took 12 min 0 s and ended with SIGNOFF OPEN for `comparator` (only the four rows of section 4 open), 162 s of it in the comparator's spec check.
