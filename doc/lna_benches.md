# LNA testbenches

## 1. Design

The LNA is signed off with two `command` testbenches written in Tcl, `rf` (S-parameters, noise and supply current) and `iip3` (two-tone intercept). Each bench keeps its deck with its `.control` block in the repository (`lna/benches/rf.spice`, `lna/benches/iip3.spice`). The Tcl script fills in the paths of the header and the netlist, the instance line of the cell, the supply voltage and the ramp setting of section 4, writes the deck into `$SIGNOFF_DIR`, runs it in one ngspice process with one thread, reads what it wrote and prints the figures as `name = number` lines. Nothing else is written to stdout. A failed simulation, an ngspice error line, an aborted analysis, or a missing or non-finite value ends the bench with a message on stderr and exit status 1, and then no figure is printed at all.

The device under test is a subcircuit with the ports `rfin`, `rfout`, `vdd` and `vss`, in any order. The bench ties `vss` to ground and drives `vdd` from `SIGNOFF_VDD`. Both RF ports see a 50 ohm DC path to ground, so the block must AC-couple them inside. The deck includes `$SIGNOFF_HEADER` and a copy of `$SIGNOFF_NETLIST` in which `crescent::spiral_insert` has placed each spiral's inductance in series with its res_generic_m5 chain. The insertion also runs when no spiral list is given, so a res_generic_m5 device that no spiral claims fails the run.

The command lines are given below. Paths are relative to the project root, where `signoff` starts a command.

| bench | command | arguments |
|---|---|---|
| `rf` | `tclsh lna/benches/rf.tcl CELL ?SPIRAL_LIST?` | cell name, and optionally a spiral list file |
| `iip3` | `tclsh lna/benches/iip3.tcl CELL ?SPIRAL_LIST?` | the same |

A spiral list holds one line per spiral. Blank lines and lines starting with `#` are ignored, and any other line fails the run.

```
spiral NAME NET_A NET_B INDUCTANCE_H ?SUBCKT?
```

NAME is a word that names the inserted element (`LNAME`), NET_A and NET_B are the spiral's terminal nets in the subcircuit SUBCKT (the cell under test when left out), and INDUCTANCE_H is a plain decimal in henry. The inductor is placed at the NET_A end. A list that names no spiral fails.

## 2. rf testbench

### 2.1 Deck

The ports are ngspice 45 port sources (`portnum`, `z0 = 50`) on `rfin` and `rfout`. They terminate both ports in 50 ohm in every analysis and add no noise in `.noise`. One ngspice run makes the analyses below in turn, all on the same instance, so a mismatch sample is the same in every figure.

| analysis | sweep | used for |
|---|---|---|
| `op` | | supply current, and the operating point for the guard of section 4 |
| `sp` | 0.1 to 20 GHz, linear, 10 MHz step (1991 points) | K, delta, match frequency |
| `sp` with noise | 2.400 to 2.4835 GHz, linear, 0.5 MHz step (168 points) | S21, S11, ngspice's own NF |
| `noise` at `v(rfout)` from the port 1 source | the same 168 points | NF |

The band step of 0.5 MHz is the coarsest linear step that holds both band edges and 2.44 GHz, because 83.5 MHz is 167 times 0.5 MHz and 167 is prime. The bench checks that every table has its columns, its point count and its frequencies on the grid.

### 2.2 Figures

The figures are defined in the table below. In-band figures are the worst over 2.400 to 2.4835 GHz, and where two points are equal the lower frequency is kept.

| figure | unit | definition |
|---|---|---|
| `s21_db` | dB | lowest 20 log10 \|S21\| in band |
| `s11_db` | dB | highest 20 log10 \|S11\| in band |
| `nf_db` | dB | highest NF in band (section 2.3) |
| `k_min` | 1 | lowest K = (1 - \|S11\|^2 - \|S22\|^2 + \|Delta\|^2) / (2 \|S12 S21\|) over 0.1 to 20 GHz |
| `delta_max` | 1 | highest \|Delta\| = \|S11 S22 - S12 S21\| over 0.1 to 20 GHz |
| `idd_ma` | mA | current drawn from the `vdd` source at the operating point |
| `match_ghz` | GHz | frequency of the lowest S11 over 0.1 to 20 GHz, on the 10 MHz grid |
| `nf_2g44_db` | dB | NF at 2.44 GHz |
| `nf_sp_2g44_db` | dB | real part of the `NF` vector of ngspice's `sp` noise analysis at 2.44 GHz, converted to a 290 K source (section 7) |
| `rf_ok` | 0 or 1 | 1 when `s21_db` meets the min of the s21 row and `nf_db` the max of the nf row |

### 2.3 Noise figure

The noise figure is the standard one, with the source resistor at T0 = 290 K and the circuit at the corner temperature.

F = 1 + e^2 / (4 k T0 R0)

Here e is `inoise_spectrum`, the DUT's own noise at `SIGNOFF_TEMP` referred to the open-circuit voltage of the port 1 source (V per root Hz), k = 1.380649e-23 J/K and R0 = 50 ohm. The load is the noiseless port 2 termination. The bench checks that ngspice ran every analysis at `SIGNOFF_TEMP`. A matched passive network at temperature T has F = 1 + (L - 1) T / T0 for a loss L, so it reads its loss only at 16.85 degC. The 6 dB pad of section 6 is therefore proved at 16.85 degC, and at 27 degC an exact 6.02 dB pad must read 10 log10(1 + 3 x 300.15 / 290) = 6.13 dB.

### 2.4 rf_ok

`rf_ok` is computed by `tools/rf_ok.py`, which reads the min of the s21 row and the max of the nf row from `signoff/lna.limits.toml` with tomllib, so the limits stay in the locked table. It is given every printed figure line on stdin and therefore judges the same numbers as `signoff`. A limit value is met when it is reached exactly. The step exits non-zero when `s21_db` or `nf_db` is missing, when a figure is repeated or not finite, when a line (a blank one included) is not `name = number` or names no figure of the rf bench, and when the limits file cannot be read, is not valid TOML, or lacks a row or its bound. The rf bench then exits non-zero, so a crashed sample never reads as `rf_ok = 0`.

## 3. iip3 testbench

Two sine sources in series drive `rfin` through 50 ohm, and `rfout` is loaded by 50 ohm. The tones and the window are listed below.

| quantity | value |
|---|---|
| tones | 2.44 and 2.45 GHz |
| third-order products | 2.43 and 2.46 GHz |
| input power of each tone | -30 dBm available from 50 ohm (0.02 V peak open-circuit) |
| transient | 0 to 110 ns, time step at most 5 ps |
| analysis window | 10 to 110 ns, 20000 samples at 5 ps after `linearize` |
| solver tolerances | reltol = 1e-5, vntol = 1e-9 |

The 100 ns window holds 243 to 246 whole periods of the four lines, so each falls on an exact bin of a rectangular window. The amplitude A of each line at the load is found by a single-bin DFT, and its power is A^2 / (2 * 50 ohm).

iip3_dbm = Pin + (P_fund - P_im3) / 2

Pin is -30 dBm, P_fund is the mean of the two tone powers in dBm, and P_im3 is the higher of the two product powers (the worse product). The bench also prints `gain_db` (P_fund - Pin) and `im3_dbc` (P_im3 - P_fund).

The tolerances are tightened because the products lie about 50 dB below the tones. On the kit stand-in of section 6, the default reltol of 1e-3 read 2.292 dBm, while reltol 1e-5 and 1e-6 both read 2.529 dBm, and halving the time step to 2.5 ps moved the result by 0.001 dB.

## 4. Operating point

ngspice's `op` can converge on a state that no circuit reaches. In mismatch sample 3 of the schematic at ss, -40 degC and 1.62 V it drew -67.4 mA with vb1 at -1.363 V and vcas at 2.389 V, while the same draw powered up by a supply ramp settles at 3.11 mA with vb1 at 0.826 V. Every analysis then measured around the false state. Each deck therefore writes its operating point as an ASCII rawfile (`rf_op.raw`, `iip3_op.raw`), and the bench holds it to the bounds below.

| quantity | bound | reason |
|---|---|---|
| supply current | above 0 and below 15 mA | the reference sets every branch, and 15 mA is four times the 3.7 mA of the budget; the 5 mA of the idd row is judged by that row, not here |
| every node voltage of the deck, the nodes inside the kit's devices included | from vss - 0.7 V to vdd + 0.7 V | no node of the LNA lies more than a diode drop outside the rails |

Where the operating point breaks a bound, the deck runs once more with its ramp setting, in which ngspice's `optran 0 0 0 10n 5u 1u` takes the operating point of every analysis from a transient. In that transient the sources rise from zero over 1 us and the circuit settles until 5 us, with gear integration. On the false sample the trapezoidal rule left the supply current at 3.073 to 3.122 mA, depending on the length of the transient from 2 to 40 us, while the node voltages agreed within 1 uV, and gear gave 3.1118 mA at every length. The iip3 deck goes back to the trapezoidal rule for its two tones. A state that still breaks a bound ends the bench with exit status 1 and a message that names the supply current or the node furthest out. `rf_start.log` (`iip3_start.log`) records what each run found, and the log of the first run is kept as `rf_plain.log` (`iip3_plain.log`). A first run that failed in ngspice but left an operating point outside the bounds is run again in the same way, and so is a first run whose operating point holds every bound while its log has an ngspice error line. That happens when gmin stepping meets a model term out of range at a wild Newton step ("out of range for ^" in the kit's res_xhigh_po) and then converges all the same; the line would void the run, and the ramp does not take that path. An error line after the ramp too ends the bench with a message that quotes it.

The guard is `benchkit::run_powered` in `primitives/benches/common.tcl`, with `benchkit::read_op` and `benchkit::op_faults`, so that every later bench that starts from an operating point can use it with its own bounds.

## 5. Use under signoff

Signoff starts each command once for every corner and sample, with `SIGNOFF_HEADER`, `SIGNOFF_NETLIST`, `SIGNOFF_DIR`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`, `SIGNOFF_CORNER` and `SIGNOFF_SEED` set. The benches read the first five. The run folder keeps the filled-in deck (`rf.sp`, `iip3.sp`), the ngspice log, the operating point rawfile, the start log of section 4, the wrdata tables and `dut.spice`, the netlist with the spirals inserted.

## 6. Proofs on known circuits

The stand-ins are in `tests/cases/` and are run by `tests/lna_benches.test` exactly as `signoff` would run the benches. The ideal circuits get a header that holds `.temp` alone (16.85 degC for the pad and the tuned pad, 27 and 85 degC for the pad's temperature cases) or an empty one, which leaves ngspice at 27 degC. The kit stand-in gets the kit's `sky130.lib.spice` section tt with `.temp 27`. The stand-ins are listed below.

| file | cell | circuit |
|---|---|---|
| `lna_pad.spice` | `lna_pad` | 6 dB pi pad (150, 37.4 and 150 ohm), 1.8 kohm from vdd to vss |
| `lna_pad.spice` | `lna_pad_tuned` | the same pad behind a series 100 nH and 42.546 fF resonant at 2.44 GHz |
| `lna_negative.spice` | `lna_unstable`, `lna_stable` | the pad with -82 or -84.5 ohm (a noiseless VCCS) in series with 1 nH and 1.0132 pF across rfin, resonant at 5 GHz |
| `lna_amp.spice` | `lna_amp` | noiseless gain of 8 behind a 50 ohm termination, 50 ohm output, 20 kohm feedback |
| `lna_cubic.spice` | `lna_cubic`, `lna_linear` | y = 4x - 160x^3 (or 4x) of V(rfin) behind a 50 ohm termination, driving rfout through 50 ohm |
| `lna_kit_cs.spice` | `lna_kit_cs` | common-source sky130_fd_pr__nfet_01v8 (8 x 5 um, L = 0.15 um) with ideal coupling capacitors |
| `lna_bounds.spice` | `lna_backfeed`, `lna_lifted` | a 10 mA source back into vdd (supply current -9 mA), or a node held 1 V above vdd |
| `lna_false_op.spice` | `lna` | the LNA schematic with the header of its mismatch sample 3 at ss, -40 degC and 1.62 V (`lna_false_op_header.spice`, kit path as `$PDK_ROOT`) and its spiral list |

The series arm of the pad is 37.4 ohm rather than 37.5 ohm, because an exact match gives S11 = 0 and an infinite dB value, which the bench refuses. The expected values are computed in the test from the element values. For the passive stand-ins the S-matrix follows from the Z matrix, and F at 16.85 degC is the inverse of the available gain from 50 ohm, (1 - \|S22\|^2) / \|S21\|^2. For the cubic source the intercept lies at A^2 = (4/3) \|a1/a3\|, and the compression of the tones by (9/4) a3 A^2 / a1 = -0.9 % is also taken into account. The bench column below was read from each bench run on its stand-in with the test's header and `SIGNOFF_TEMP` (`tclsh lna/benches/rf.tcl CELL`, `tclsh lna/benches/iip3.tcl CELL`) at commit b3d8d1c, where `tclsh tests/lna_benches.test` passed all its tests.

| stand-in | figure | expected | bench | tolerance in the test |
|---|---|---|---|---|
| `lna_pad` | `s21_db` | -6.0129 (-6.0) | -6.0129 | 0.001 dB (0.05 dB) |
| `lna_pad` at 16.85 degC | `nf_db` | 6.0129 (6.0) | 6.0129 | 0.001 dB (0.05 dB) |
| `lna_pad` | `k_min` | 2.12167 (2.125) | 2.12167 | 1e-4 (1 %) |
| `lna_pad` | `s11_db` | -67.036 | -67.036 | 0.01 dB, and below -60 dB |
| `lna_pad` | `delta_max` | 0.25044 | 0.25044 | 1e-4 |
| `lna_pad` | `idd_ma` | 1.0000 | 1.00000 | 1e-4 mA |
| `lna_pad` | `rf_ok` | 0 | 0 | exact |
| `lna_pad` at 27 degC | `nf_db` | 6.1253 (6.13 for an exact pad) | 6.1253 | 0.001 dB (0.01 dB) |
| `lna_pad` at 85 degC | `nf_db` | 6.7175 | 6.7175 | 0.001 dB |
| `lna_pad_tuned` | `s21_db` at 2.4835 GHz | -7.1318 | -7.1318 | 0.001 dB |
| `lna_pad_tuned` | `s11_db` at 2.4835 GHz | -6.437 | -6.437 | 0.002 dB |
| `lna_pad_tuned` | `nf_db` at 2.4835 GHz | 7.0697 | 7.0697 | 0.001 dB |
| `lna_pad_tuned` | `match_ghz` | 2.440 | 2.440 | exact |
| `lna_unstable` | `k_min` | 0.98203 | 0.98203 | 1e-4, and below 1 |
| `lna_stable` | `k_min` | 1.01575 | 1.01575 | 1e-4, and above 1 |
| `lna_amp` | `s21_db`, `nf_db`, `rf_ok` | at least 10, at most 5, 1 | 12.0657, 3.2248, 1 | exact |
| `lna_cubic` | `iip3_dbm` | -4.771 (formula), -4.810 (with compression) | -4.811 | 0.5 dB, 0.01 dB |
| `lna_cubic` | `gain_db` | 5.942 | 5.937 | 0.01 dB |
| `lna_linear` | `im3_dbc` | below -120 | -140.90 | |
| `lna_kit_cs` | every figure | finite | iip3_dbm = 2.529 | |

In `lna_pad_tuned` the S21 at 2.480 GHz is 0.15 dB above that at 2.4835 GHz, so a sweep that stopped short of the band edge would fail the test. The products of `lna_linear` show the numerical floor of the iip3 bench, 141 dB below the tones. The same file also holds the cases that must fail: a missing netlist, a cell with other ports, a garbled spiral list, a missing, garbled or cut log, a log with an ngspice error, a log of an aborted transient, a noise table written from the wrong plot, a table holding `nan`, a waveform cut short, a band sweep that stops short of its edge, a header temperature other than `SIGNOFF_TEMP`, and a log whose ramp setting is not the one that the bench asked for. The rf_ok step has its own tests in `tests/test_rf_ok.py` (s21 at 9.99 and 10.01 dB, nf at 4.99 and 5.01 dB, a missing or non-finite figure, an unparsed or unknown line such as `foo = bar`, a garbled limits file, a missing row and a string limit).

Both stand-ins of `lna_bounds.spice` end each bench with exit status 1 and no figure, naming the supply current at -9 mA or node `xdut.lift` at 2.8 V, after the supply ramp has found the same state. The decks' ramp setting gives the kit stand-in the same rf figures within 0.001 dB and the same intercept within 0.01 dB. The operating point guard has its own tests in `tests/bench_guard.test`: a supply current of zero, 14.99 and 15.01 mA, nodes 0.01 V inside and outside either bound, two nodes outside in both orders, a missing, cut, garbled or mislabelled rawfile, and every path of the second run, including an error line in the first run, in both runs and in the ramp run after a false state, driven by a stand-in for ngspice.

The false operating point of `lna_false_op.spice` is the case below, with the rf bench at commit 52ba927. The reference is the state that an explicit supply ramp from 0 to 1.62 V in 1 us reaches at 5 us (`lna_false_op_ramp.spice`), set as a nodeset of every node, under which the plain `op` held every bound. The test allows 0.1 dB.

| run | op | `idd_ma` | `s21_db` | `s11_db` | `nf_db` | `k_min` |
|---|---|---|---|---|---|---|
| plain `op` (before the guard, `signoff sim` at commit 74aec56) | -67.4 mA, vb1 at -1.363 V | -67.44730 | -30.7003 | -2.632 | 25.9136 | 1.52551 |
| the bench, second run by the supply ramp | held | 3.11179 | 13.9948 | -21.815 | 2.5322 | 3.96111 |
| reference, nodesets from the explicit ramp | held | 3.11179 | 13.9948 | -21.815 | 2.5322 | 3.96111 |

`signoff sim signoff/lna.toml rf --schematic --corner ss --at temp=-40 --at vdd=1.62 --samples 40` read 39 good samples (mc_yield 0.975) at commit 74aec56 and 40 of 40 at commit 52ba927, where only sample 3 needed the second run.

## 7. Noise figure against ngspice's sp noise

ngspice 45 offers a noise figure in its `sp` analysis (`sp ... 1`, vector `NF`), and the rf bench prints it at 2.44 GHz beside its own. That figure refers the source to the simulation temperature. The pad reads 6.0129 dB in it at 16.85, 27 and 85 degC alike, and the sp noise code of the ngspice source (`span.c`) divides the noise correlation matrix by 4 k T of the circuit. The bench therefore converts it to a 290 K source before printing, with F = 1 + (F_sp - 1) T / T0, so that both figures print against the same reference. They are compared below at 2.44 GHz, from the runs of section 6.

| stand-in | `nf_2g44_db` | `nf_sp_2g44_db` | difference |
|---|---|---|---|
| `lna_pad` at 16.85 degC | 6.0129 | 6.0129 | 0.0000 dB |
| `lna_pad` at 27 degC | 6.1253 | 6.1253 | 0.0000 dB |
| `lna_pad` at 85 degC | 6.7175 | 6.7175 | 0.0000 dB |
| `lna_amp` at 27 degC | 3.2248 | 3.2248 | 0.0000 dB |
| `lna_kit_cs` at 27 degC | 14.5824 | 14.2576 | 0.3248 dB |

On the kit stand-in the sp figure is lower because the sp noise analysis leaves out flicker noise. With the device's flicker coefficients set to zero (`altermod` of noia, noib and noic on its model), the bench's `.noise` density at 2.44 GHz gives 14.2576 dB against the 290 K source, equal to the converted sp figure, and 14.1139 dB against a source at 300.15 K, equal to ngspice's unconverted `NF`. The bench's own NF, which counts every noise source of the kit models, is the one that is judged.

## 8. Run time

One run of each bench on `lna_kit_cs` with the kit header was timed on this machine, pinned to one core while other jobs were running. The median of five runs is given below.

| run | wall time |
|---|---|
| ngspice start with the kit library and no analysis | 4.4 s |
| `rf` on `lna_kit_cs` | 4.5 s |
| `iip3` on `lna_kit_cs` | 4.9 s |
| `rf` on `lna_pad` (empty header) | 0.2 s |
| `iip3` on `lna_cubic` (empty header) | 0.3 s |

Almost all of a run on the stand-in is the start of ngspice with the kit library. The 1991-point sweep and the 22000-step transient will cost more on the extracted LNA, so the time must be measured again on it.

A run whose operating point breaks a bound costs a second ngspice run. On `lna_false_op.spice` at commit 52ba927 (three runs each, not pinned, with other jobs running) the rf bench took a median of 4.2 s, against 1.3 s for the same sample started from the reference nodesets. The iip3 bench, timed once on the same sample, took 53 s against 22 s, because the first run spends its whole transient on the false state.

## 9. Limits of the benches

An exactly matched or exactly unilateral two-port gives an infinite dB value or K, which the bench refuses. The iip3 window starts 10 ns after the tones, which is enough for the RF networks but not for a bias network with a longer time constant, and a slow drift would show as leakage into the product bins. The 10 MHz grid of the wide sweep can miss a K dip narrower than that, and `match_ghz` has the same resolution.

The guard of section 4 catches only states outside plain physical bounds. A state within them that the circuit would not power up into, such as a reference that stays off, is measured and judged by the rows like any other. The supply ramp settles for a fixed 4 us after it ends, so a circuit that needs longer would be measured unsettled.
