# crescent-cells

## 1. Design

crescent-cells is a library of layout primitives for SKY130 (sky130A), written as Magic Tcl procedures in the package `crescent`. Each procedure draws one parameterised cell and writes it to its own `.mag` file, and Magic writes the GDS. The library is to be proved on a 2.4 GHz cascode LNA and on the StrongARM and continuous-time comparators of a wake-up receiver, each block drawn only from the primitives, clean in the kit's DRC and in LVS, and meeting its specification after extraction over corners and mismatch. So far the primitives' test cells are clean in DRC and LVS and meet their rows after extraction, and the LNA is laid out whole, clean in DRC and LVS, and meets every row after `signoff`'s extraction with "c" except the Monte Carlo row at ss, 1.62 V, which fails. The StrongARM comparator is sized and meets every row on its schematic, and is not laid out yet. The continuous-time comparator is not built yet.

The primitives built so far are listed below. A cell is named from its parameters, for example `crescent_mos_n_w5_nf8_l0p15`.

| primitive | drawing | extracted device |
|---|---|---|
| `mos` | multi-finger nfet_01v8, pfet_01v8 or pfet_01v8_lvt with two contact columns in every source and drain stripe, mcon and via1 stacked to metal2 straps, gate contacted at both ends of every finger, optional dummy fingers and end taps tied to B | one FET a finger, dummies dropped as shorted |
| `guard_ring` | closed p+ tap ring (tap, licon, li1, mcon, met1) around a drawn cell, optionally with an n-well ring outside | none, the ring is a wire |
| `mim_array` | rows by columns of cap_mim_m3_1 units, bottom plates joined on met3 and top plates on met4 | sky130_fd_pr__cap_mim_m3_1 a unit |
| `spiral` | octagonal met5 spiral with a met4 underpass through via4, the winding marked as met5 resistor (rm5) except its slope -1 diagonals | sky130_fd_pr__res_generic_m5 pieces in series |
| `diff_pair` | two devices in one row as drain-sharing finger pairs in the order A B B A, with end dummies and taps, a common source strap on met3 | two FETs |
| `cascode_mirror` | low-voltage cascode mirror 1:N, nfet or pfet, cascode gate on its own terminal | four FETs |
| `xres_serpentine` | res_xhigh_po segments of one kit width joined at alternate ends by li1 | res_xhigh_po segments in series |
| `pnp_array` | 3 by 3 common-centroid pnp_05v5 array, one centre unit against eight, shared base and collector | nine pnp_05v5 units |

The spiral has a lumped pi model (`models/spiral_model.tcl`, described in `doc/spiral_model.md`), and `crescent::spiral_insert` puts each spiral's inductance in series with its extracted resistor in a netlist. The res_xhigh_po model is described in `doc/xres_serpentine.md`, and the diff_pair's layout and drain balance in `doc/diff_pair.md`. What is still unbuilt stands in `signoff/pending`.

## 2. LNA

The 2.4 GHz LNA is a cascode common-source stage with gate and source spirals, a MiM capacitor from gate to source that augments the input device (following section 2 of the FinFET comparative study), a drain spiral with a series MiM as the output L-match, a shunt res_xhigh_po at the output that holds K above 1 at high frequency, and a Vbe/R bias reference that feeds M1 through a 20 kohm res_xhigh_po. `lna/sizing.tcl` sizes it from two-port Y parameters of the input device under its cascode, with the layout's C and junctions of `lna/parasitics.out`, and writes `lna/sizing.out` and the spiral lists. `lna/lna.spice` is the schematic, `lna/bias.spice` the bias network (chosen by the study in `doc/lna_bias_study.md`), and `lna/benches/` holds the `rf` and `iip3` benches, proved on known circuits in `doc/lna_benches.md`. `lna/layout.tcl` draws the cell from the primitives, as described in `doc/lna_layout.md`, and `signoff/lna.toml` signs it off on its extracted netlist.

The worst figure of each row over the nine binding points after extraction is listed below, from `signoff run signoff/lna.toml` at commit ee551f1, on `signoff`'s extraction with "c" (wire resistance is not yet in these figures), and the mc_yield row from the same command at commit 44f0bdc, on the same layout. The noise figure takes the source at 290 K and the circuit at the corner temperature.

| row | limit | worst after extraction | where |
|---|---|---|---|
| s21 | at least 10 dB | 10.53 dB | ss, 1.62 V |
| nf | at most 5 dB | 4.97 dB | ss, 1.62 V |
| s11 | at most -10 dB | -13.18 dB | ff, 1.62 V |
| idd | at most 5 mA | 4.16 mA | ff, 1.98 V |
| k | at least 1 | 3.87 | ff, 1.98 V |
| delta | at most 1 | 0.983 | ss, 1.98 V |
| mc_yield | at least 0.95 | 0.625 (25 of 40), fails | ss, 1.62 V |
| iip3 (stretch) | at least -10 dBm | -1.73 dBm | ss |
| ring_closed (own row) | at least 1 | 1 | the drawn ring |

## 3. StrongARM comparator

The comparator is a pfet_01v8_lvt preamp on NMOS diode loads, a StrongARM latch and a NOR output latch behind two inverters, described in `doc/comparator.md`. `comparator/strongarm/sizing.tcl` sizes it from ngspice operating points and the kit's mismatch terms and writes `sizing.out`, and `comparator/strongarm/strongarm.spice` is the hand-written schematic. The `offset`, `decision` and `kickback` benches in `comparator/strongarm/benches/` are proved on behavioural comparators with known figures. `signoff/comparator.toml` runs every row on the schematic until the layout exists.

The worst figure of each row on the schematic is listed below, from `signoff run signoff/comparator.toml` at commit 3d4892a.

| row | limit | worst on the schematic | where |
|---|---|---|---|
| offset (mean +- 3 sigma of 40 samples) | within +-24 mV | -9.05 to +9.26 mV | tt, 1.62 V |
| offset_sigma | at most 8 mV | 3.05 mV | tt, 1.62 V |
| offset_nominal | within +-3 mV | -0.072 to +0.072 mV | nine points |
| decisions | 0 wrong | 0 | nine points |
| decision_time (stretch) | at most 1 ns | 0.696 ns | ss, 1.62 V |
| kickback (stretch) | at most 5 mV | 2.41 mV | ff, 1.98 V |

## 4. Use

A procedure is called inside Magic after the package is loaded.

```tcl
lappend auto_path lib
package require crescent
set crescent::outdir build/mag
set cell [crescent::mos_draw {device nfet_01v8 w 5 nf 8 l 0.15}]
```

Each primitive has `crescent::NAME_defaults`, `crescent::NAME_maxima` (the upper bound of every size and count, each with its reason), `crescent::NAME_check` (rejects an illegal parameter with an error that names the key and the value given) and `crescent::NAME_draw`. Sizes are plain finite decimals and counts plain decimal digits, so NaN, Inf, hex, octal and padded values are refused. Every layer name and rule value comes from `lib/tech_sky130.tcl`, the only kit-specific file.

The models of the MiM array, the res_xhigh_po serpentine and the spiral are in the package `crescent_models`, and the spiral netlist editor is in `crescent_netlist`. Both run in plain `tclsh` and load `crescent` for its geometry and tech file, while Magic loads only the drawing code.

```tcl
lappend auto_path lib models
package require crescent_models
puts [crescent::mim_array_capacitance {rows 3 columns 3 w 10 l 10}]
```

Every model reads its coefficients through one reader of the kit's ngspice library (`models/kit_models.tcl`). It reads a `.lib` section with the files that it includes at any depth, each file once and in ngspice's order, and drops comments as ngspice 45 does, from each physical line before the `+` lines are joined. `crescent::kit_model_library` names another library file in place of the kit's.

## 5. Set-up and commands

The tools come with the machine image, and `PDK_ROOT` must hold sky130A.

| tool | use |
|---|---|
| Magic 8.3 | layout, GDS, extraction |
| netgen | LVS, run by `signoff` |
| ngspice 45 | benches, with `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` |
| KLayout | the kit's DRC deck, run by `signoff`, and the guard-ring check through its Python module in `$PYTHON_EXE` |
| Tcl 8.6 with tcllib | library, benches and tests (tcltest) |
| python3 (3.11 or newer, for tomllib) with pytest | own checks on numbers, and their tests |
| `signoff` | the sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |

Two commands do all the work on a fresh machine.

| command | what it does |
|---|---|
| `make` | builds every layout and GDS from source and runs `signoff run` on every configuration |
| `make test` | builds, runs the own tests (`tclsh tests/all.tcl`), `make check-spiral`, `make check-rings` and `make check-keepout`, then `signoff run` on every configuration and `make check-offset-prediction` |
| `make pex` | writes the own R and C netlist `build/pex/lna.spice` and its spiral list from `build/gds/lna.gds` |
| `make lna-parasitics-rc` | writes `lna/parasitics.out` from the own netlist, with the wire R of the RF paths, for a sizing on it |

`make check-keepout` runs the spiral keep-out check on the built LNA, and `make check-offset-prediction` holds the comparator's predicted offset sigma (`sizing.out`) within 35 % of the Monte Carlo sigma of its sign-off run (`tools/offset_prediction.py`). `make comparator-sizing` rewrites the comparator's `sizing.out`. `make lna-parasitics` writes the layout's C for the sizing, `make lna-schematic` runs the LNA rows on the schematic and `make lna-figure` renders the floorplan; none of them is part of the build.

`.ci/run` runs `make test` and prints `signoff/pending`. Magic 8.3 crashes when HOME is unset, so the Makefile gives it the scratch folder `build/home` in that case, and the test runner reports a Magic run that ends on a signal as a crash. The Makefile also sets `PYTHON_EXE` to `python3` when it is unset, as under `env -i`, and the ring check's tests run the check with `$PYTHON_EXE`.

## 6. Sign-off

Each design has a configuration `signoff/NAME.toml` that includes the locked specification `signoff/NAME.limits.toml`, copied unchanged. `signoff run` runs the kit's DRC decks, LVS, extraction and the benches on the extracted netlists. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, and no release is cut while that list holds a row.

Extraction cannot see a guard ring, so `tools/ring_check.py` checks it on the built GDS. The device is named by the cell that the layout places (`--device cell:NAME`, every placement of it), by Magic's instance name (`instance:NAME`) or by a label on its diffusion (`label:NAME`), and `--device` may be given more than once. The ring holds when the device's diffusion lies wholly inside the hole of one loop of p+ tap (tap under psdm) and the following hold:

- The li1 and the met1 over the tap are unbroken loops, and they overlap each other all the way round.
- Every side of the hole has licon from tap to li1 and mcon from li1 to met1.
- The ring's net carries the `--net` label in the top cell, and no other top-cell label.

A layer that does not close counts one gap for each piece that it leaves along the loop. Nets are traced as the kit's KLayout LVS deck (`libs.tech/klayout/lvs/sky130.lvs`) derives its conductors, and its layer numbers are used. A gate splits its diffusion, a resistor body (the deck's `*_res` layers and `diff_cut`) breaks its layer, and a via3 or via4 over a MiM plate lands on the plate, so a device between the ring net and another net does not join them. The check prints the figures below, and its exit status is 0 for a closed ring, 1 for ring_closed = 0 and 2 for a file, cell, device or net that it cannot find or read. With `--netlist FILE` the ring net must also be a port of the top cell's subcircuit in that extracted netlist. With `--bench` an open ring exits 0 as well, because `signoff` takes a non-zero exit of a bench command as a crash and judges the printed ring_closed itself.

| figure | meaning |
|---|---|
| `ring_gaps` | gaps in the tap, li1 and met1 loops, a loop where li1 and met1 miss each other, and sides without licon or mcon |
| `ring_enclosed` | device pieces (placements, or labelled diffusion polygons) wholly inside the hole |
| `ring_closed` | 1 when the ring holds, else 0 |

`make check-rings` runs the check on every entry of `RINGS` in the Makefile: the primitives' ring cell `crescent_ring_crescent_mos_n_w5_nf8_l0p15` around `crescent_mos_n_w5_nf8_l0p15` on net B, and the LNA around `lna_m1` (the rows of M1) on vss. In `signoff/lna.toml` the same check of the LNA is the bench `ring`, run with `--bench` and `--netlist $SIGNOFF_NETLIST`, and the configuration's own row ring_closed (at least 1) holds it.

Each fault that the statement of work names for the LNA is a `[[fault]]` entry of `signoff/lna.toml`. Its patch in `tests/faults/` is applied to a copy of the project, and its build remakes the layout and the own extraction, except for ls_shorted, whose build remakes only the layout and GDS that LVS reads because the own extraction refuses a shorted spiral. The results below are from `signoff run signoff/lna.toml` at commit fae2734.

| fault | patch | check | result |
|---|---|---|---|
| half_fingers_s11 | `half_fingers.patch`: the upper two of M1's four rows left out (50 of 100 fingers), schematic to match, bias unchanged | s11 | missed: -14.02 to -10.70 dB over the nine points, worst at ff, 1.62 V; listed in `signoff/pending` |
| half_fingers_s21 | the same | s21 | caught: 8.72 to 10.08 dB, 6 of 9 points under 10 dB, worst at ss, 1.62 V |
| no_cadd | `no_cadd.patch`: Cadd and its g1 drop taken out, xcadd deleted | s11 | caught: -7.73 to -5.24 dB, match near 3.4 GHz |
| ls_shorted | `ls_shorted.patch`: an m4 strap across the two lead ends of Ls, layout only | lvs | caught: net s1 of the schematic is unmatched |
| lna_ring_removed | `lna_ring_removed.patch`: M1 placed without its ring | ring_closed | caught: 0 |

## 7. Sign-off exceptions

One row is open because of the extraction tool. Magic 8.3.629, which `signoff` extracts with, gives a res_generic_m5 body that holds a slope -1 diagonal a negative width and about twice its length. The spiral therefore draws those diagonals as plain met5, and the extracted resistor holds about 76 % of the winding. The spiral_r row, which compares the extracted resistance with the model's whole series R, reads about -24 % and stays in `signoff/pending` with a reason starting `tool:`. `make check-spiral` stands in for it and holds the extracted pieces to the model's resistance of the same pieces within the row's 10 %.

Magic's resistance extraction ("rc") stops with a segmentation fault on a cell that holds rm5, so the spiral cells are extracted with "c". Blocks with spirals get the project's own R and C netlist instead, made by `make pex` (`tools/pex.tcl`, described in `doc/pex.md`): the windings are erased, the rest is extracted with extresist for R and plainly for C, and each spiral is added as its res_generic_m5 with the model's capacitance placed once. The LNA is still signed off on `signoff`'s "c" extraction, and `own:pex` stays open until it is signed off on the own netlist. On that netlist the LNA misses S21 and NF by several dB at ss and 1.62 V in the four designs tried so far; `doc/pex.md` section 8 gives the figures and where they go, and `signoff/lna_rc.toml` measures them. The LNA layout also works around a random crash of Magic's full DRC beside tall MiM arrays and a GDS writer fault that drops res_xhigh_po's implant; `doc/lna_layout.md` section 8 lists them. One test case, lna-sizing-4, fails with the re-centred sizing and is kept as the listed miss `own:misses:lna-sizing-4`.

## 8. Repository

The table gives the folders.

| path | contents |
|---|---|
| `lib/` | the package `crescent`: `tech_sky130.tcl`, the drawing code (one file a primitive) and `route.tcl` (via stacks) |
| `models/` | the package `crescent_models`: the kit-model reader and the MiM, res_xhigh_po and spiral models |
| `netlist/` | the package `crescent_netlist` (the spiral netlist editor) and `crescent_pex` (the merge of the own R and C extraction) |
| `primitives/` | `build.tcl` (test instances), `cells/` (LVS schematics), `benches/` |
| `lna/` | sizing, schematic, bias network, bias study, benches and layout of the LNA |
| `comparator/strongarm/` | sizing, schematic and benches of the StrongARM comparator |
| `tools/` | own checks (`spiral_keepout.py`, `ring_check.py`, `offset_prediction.py`), the own extraction (`pex.tcl`, `pex_magic.tcl`), the layout's C for the sizing (`lna_parasitics.tcl`), table generators and the layout picture |
| `signoff/` | configurations, locked limits files and `pending` |
| `tests/` | tcltest files, Magic test scripts, pytest files and `cases/` (inputs written here) |
| `doc/` | `design_review.rst` and reports |
| `build/` | everything generated, ignored by git |
