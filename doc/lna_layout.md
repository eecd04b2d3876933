# LNA layout

## 1. Design

The 2.4 GHz cascode LNA is drawn whole by `lna/layout.tcl` in Magic from the library's primitives, and `lna/write_gds.tcl` writes `build/gds/lna.gds` from the saved cells in a Magic session of its own. Every device size comes from `lna/sizing.out` (core, spirals, Cin, Cadd, Cout), `lna/lna.spice` (gate feed, Cdec, output stabiliser) and `lna/bias.spice` (bias network), read by `lna/sizes.tcl`. The layout places every instance of `bias.spice` exactly once and stops with an error on any line that it does not place.

The floorplan is shown below, rendered from the GDS by `make lna-figure` at commit 3e09839. The purple band is the tap-density ID marker (81/14) that Magic adds to any top cell over 500 um across.

![LNA floorplan](lna_layout.png)

The three spirals lie around the core on long leads, each with its winding at least 100 um from any other shape: Lg to the west with its leads pointing east, Ld to the east pointing west, Ls below pointing north. M1's 100 fingers stand in four rows of 25 inside one closed `guard_ring`, M2's four rows stand directly above the ring on the same x1 strap, and Cadd lies under the ring between M1's gate strap and its source strap. The region above the core, between the keep-outs of Lg and Ld, holds Cin over Lg's lead end, the Ccas and Cb1 column, the bias block and Cout, and every port rises from there to the top edge. Cdec lies east of the core under the d2 run. Ls's far end returns to the vss port on an 8 um m4 strap and riser east of the bias block, which takes M2's taps, the bias block and the stabiliser on the way, and vdd reaches Ld's lead from its port on met5. The return was added at commit ee551f1, when the own R and C extraction found 20.8 ohm between Ls and the port through M1's ring and the bias block's 0.8 um track; it now reads 2.50 ohm from the winding's end.

The ports are listed below.

| port | metal | at |
|---|---|---|
| `rfin` | met4 | top edge, from Cin's top plate |
| `rfout` | met3 | top edge, from Cout's bottom plate |
| `vdd` | met3 | top edge, from the bias block's vdd track and Ld's met5 band |
| `vss` | met4 | top edge, the return from Ls |

The cell is 992.3 um by 533.8 um, and `signoff` gives its area as 529 721 um^2 (`signoff run signoff/lna.toml`, commit 7755982).

## 2. Elements

The elements and the primitive that draws each are given below, with the sizes of `sizing.out` at commit 7755982.

| element | primitive | size |
|---|---|---|
| M1 | `mos` nfet_01v8 in `guard_ring` (1 um ring) | 4 rows of 25 fingers, 5 um by 0.15 um, 1 um buses |
| M2 | `mos` nfet_01v8 | the same, above the ring |
| Lg | `spiral` | 4 turns, 234 um, 10 um width, 2 um spacing, 175 um lead |
| Ls | `spiral` | 3 turns, 124 um, 10 um width, 2 um spacing, 120 um lead |
| Ld | `spiral` | 4 turns, 236 um, 10 um width, 2 um spacing, 175 um lead |
| Cin | `mim_array`, two stacked parts | 20 units of 10 um (2 rows by 5 columns each) |
| Cadd | `mim_array` | one unit of 18.595 um |
| Cout | `mim_array` | one unit of 13.58 um |
| gate feed | `xres_serpentine` | 3 segments of 0.69 um by 2.115 um |
| output stabiliser | `xres_serpentine` | 1 segment of 2.85 um by 1 um, about 760 ohm |
| bias network | `mos` rows on m3 net tracks, `pnp_array`, `xres_serpentine`, `mim_array` | as `bias.spice` |
| Cdec, Ccas, Cb1 | `mim_array` stacks | 16, 16 and 4 units of 20 um |

The rows of the bias network are one `mos` cell each: the nfet rows in a west column and the pfet rows, turned, in an east column, with a vertical m3 track for each net between them. Every row reaches its nets' tracks on m2 (drain and source buses straight out, the gate through a pad from its side bar), and the nets that both columns use join under the rows on m4. `cascode_mirror` and `diff_pair` are not used, because no part of this network has their form.

Every spiral is turned so that the slope +1 diagonals of its winding stay at slope +1. Magic 8.3.629 extracts an rm5 body that holds a slope -1 diagonal at about twice its length (the `tool:` row of `primitives:spec:spiral_r`), and Lg turned by 270 degrees alone read 4417.5 um against 2121.5 um in LVS.

## 3. Keep-out and RF wiring

`make check-keepout` runs `tools/spiral_keepout.py` on the built GDS. It takes each spiral instance's winding (its met5 inside the bounding box of its resistor marker) and fails on any shape of another cell or of the top cell on any layer closer than 100 um, measured edge to edge in Euclidean distance, and on any shape that overlaps the winding. The spiral's own cell (lead, underpass, via and pad) is exempt. The tap-density ID marker is passed as `--ignore 81/14`, because it is generated from the cell's bounding box and is no drawn shape. At commit 7755982 the nearest foreign shapes are 135.0 um from Lg (met4), 106.1 um from Ls (met3) and more than 150 um from Ld.

The RF runs outside the spiral leads are given below (from the built GDS at commit 7755982). Each is 10 um wide.

| run | metal | length |
|---|---|---|
| rfin, Cin to the edge | met4 | 97.9 um |
| n_in, Lg's lead end to Cin | met3 | 88.0 um |
| g1, Lg's lead end to M1's gate strap | met4 | 66 um |
| s1, M1's source strap to Ls's lead end | met3 | 20 um |
| d2, M2's drain strap to Ld's lead end | met4 | 92 um |
| d2 to Cout | met4 | 90.0 um |
| rfout, Cout to the edge | met3 | 90.1 um |

## 4. Extracted capacitance

The capacitance at the five RF nodes is given below, from `make lna-parasitics` (`signoff extract` with "c" and `tools/lna_parasitics.tcl`) at commit 7755982. The floating rm5 bodies that Magic's "c" extraction leaves are eliminated as a star becomes a mesh, so a winding's C reaches other nets in series through its body. The C between two RF nodes is listed apart; the rest counts as to ground.

| node | to ground | between RF nodes | total |
|---|---|---|---|
| rfin | 26.5 fF | n_in 77.5 fF | 104.1 fF |
| g1 | 78.1 fF | s1 41.8 fF, x1 30.4 fF, n_in 4.5 fF | 154.7 fF |
| s1 | 40.4 fF | x1 150.5 fF, g1 41.8 fF | 232.7 fF |
| x1 | 45.0 fF | s1 150.5 fF, d2 150.8 fF, g1 30.4 fF | 376.7 fF |
| d2 | 139.9 fF | x1 150.8 fF, rfout 7.9 fF | 298.7 fF |

Most of the C between x1 and s1 and between x1 and d2 lies inside the `mos` rows: a finger's drain and source stacks (li, met1 and met2 side by side at 0.27 um) couple by about 1.2 fF, 31 fF in a row of 25. Each finger also brings its junctions (1.638 um^2 and 5.86 um at each side), which the schematic does not hold.

rfin's C to ground is held to a calculation from the drawn area by `tests/test_lna_layout.py`. rfin's met4 that does not lie over Cin's met3 plate covers 1067.8 um^2 with 294.5 um of outer edge, and the tech file's met4 coefficients (8.42 aF/um^2, 36.68 aF/um) give 19.8 fF against the 26.5 fF extracted (-25 %); the test allows 30 %.

## 5. Re-centring

With the layout the first extraction read S21 9.35 dB at tt, 1.62 V, and K fell to -34 above 3.5 GHz. Two changes were made, and no row was eased.

`lna/sizing.tcl` now characterises M1 under M2 with the layout's junctions and the C between and from g1, s1, x1 and d2 of `lna/parasitics.out`, loads n_in and rfin with theirs, models each spiral at its drawn lead with the R of its met5 lead added, and finds Lg at every Ls, because the C at n_in makes Re(Zin) depend on Lg. The output match was moved from 2.60 to 2.55 GHz, which raised the worst S21 of the nine points from 9.98 dB (ff, 1.98 V) to 10.61 dB (ss, 1.62 V). `sizing.out` at commit 7755982 is a fixed point: `make lna-parasitics` on its layout rewrote `parasitics.out` unchanged, and `sizing.tcl` then rewrote `sizing.out` unchanged.

M2's drain-to-source C (151 fF) turned the output's conductance negative at high frequency: a run of the schematic with only 50 fF added between d2 and x1 already had delta above 1. A 760 ohm res_xhigh_po from rfout to vss (`xrstab` in `lna.spice`) holds K above 3.8 after extraction. Probes of the first extracted layout at tt, 1.8 V put its cost near 0.5 dB of S21: a 2 kohm shunt cost 0.20 dB and a 1 kohm shunt 0.39 dB, and K needed less than about 3 kohm.

## 6. Figures

The worst of each row over the nine binding points is given below, on the schematic (`make lna-schematic`, which runs `signoff sim lna/schematic.toml rf --schematic` and the same for `iip3` on `lna/lna.spice` with the spiral models' C) and after extraction (`signoff run signoff/lna.toml`), with the noise figure against a 290 K source, the schematic at commit 9341bb2 and after extraction at commit ee551f1, whose layout differs from 9341bb2's only in the vss and vdd returns and the stabiliser's place. The sizing is centred on the layout, so the schematic's output match lies off the band. Step 6 first measured these rows at commit 7755982 with the source at the corner temperature, which read 0.1 dB lower in NF (4.62 dB on the schematic and 4.87 dB after extraction).

| row | limit | schematic | after extraction | where | margin after extraction |
|---|---|---|---|---|---|
| s21 | at least 10 dB | 8.55 dB | 10.53 dB | ss, 1.62 V | 0.53 dB |
| nf | at most 5 dB | 4.72 dB | 4.97 dB | ss, 1.62 V | 0.03 dB |
| s11 | at most -10 dB | -12.53 dB | -13.18 dB | ff, 1.62 V | 3.18 dB |
| idd | at most 5 mA | 4.159 mA | 4.159 mA | ff, 1.98 V | 0.84 mA |
| k | at least 1 | 6.23 | 3.87 | ff, 1.98 V | 2.87 |
| delta | at most 1 | 0.942 | 0.983 | ss, 1.98 V | 0.017 |
| mc_yield | at least 0.95 | 0.025 (1 of 40, tt) | 0.625 (25 of 40), fails | ss, 1.62 V | -13 samples |
| iip3 (stretch) | at least -10 dBm | 1.49 dBm | -1.73 dBm | ss | 8.27 dB |

The "where" column names the worst point after extraction. On the schematic the worst points are ff, 1.62 V for s21, ss, 1.62 V for nf and s11, ff, 1.62 V for k, and ff for iip3. After extraction the 40 mismatch samples at tt, 1.62 V span 10.96 to 11.93 dB of S21 and 3.87 to 4.33 dB of NF. The mc_yield row runs at tt, ss and ff, each at 1.62 V; the same command at commit 44f0bdc, on the same layout, reads 40 of 40 at tt and ff and 25 of 40 at ss, where the samples span 9.88 to 10.89 dB of S21 and 4.80 to 5.27 dB of NF and 15 of them read NF above 5 dB. The NF margin of 0.03 dB at ss, 1.62 V is too thin to carry mismatch there or the wire resistance of the own extraction (`own:pex` in `signoff/pending`).

## 7. Run times

The times below were measured on this machine at commit 7755982.

| step | time |
|---|---|
| layout build (`make build/gds/lna.gds`, two Magic runs) | 2.8 s |
| extraction (`signoff extract signoff/lna.toml lna`) | 6.6 s |
| one rf run on the extracted netlist, one core | 11.5 s |
| `signoff run signoff/lna.toml`, all cores | 3 min 55 s (16.5 min of CPU) |

`.ci/run` on a clean clone at commit b0fd695, under `env -i` with an empty HOME and pinned to two cores (`taskset -c 0,1`), took 14 min 20 s and ended with SIGNOFF PASS for `lna`; `make test` took 858 s of it, and the LNA's spec check 600 s.

With the mc_yield row at three corners (120 Monte Carlo runs), `.ci/run` on a clean clone at commit ea98a2b, under `env -i HOME=$(mktemp -d) PATH=$PATH` and pinned to two cores, took 16 min 20 s and ended with SIGNOFF OPEN for `lna`; the LNA's spec check took 528 s of it and its faults check 123 s.

## 8. Tool workarounds

The layout avoids three faults of Magic 8.3.629, one of them in two forms, and one of the op in ngspice 45.

| fault | seen | workaround |
|---|---|---|
| a second `gds write` in one session drops the URPM layer (79/20) of every res_xhigh_po cell, which then extracts as res_generic_po | LVS of the bias block | the GDS is written once, in a session of its own (`lna/write_gds.tcl`) |
| the full DRC crashes at random (segmentation fault in drcTile) beside a MiM plate whose edge faces more than eight space strips in the capm plane; its capm.11 check reads beyond a list | 3 of 10 runs of signoff's DRC script | no MiM array has more than two rows; Cin, Ccas and Cdec are stacks of parts; 30 runs ended without a crash |
| the same crash, with no MiM array changed, after a vss return on m3 and m4 was drawn east of the bias block and beside Cdec (commit 001e74b); it also came in DRC windows away from the new wires | 4 of 20 runs of signoff's DRC, against none in 88 runs without the return | the return runs on m4 and dips to m3 only under the d2 run (commit ee551f1); 60 runs of Magic's DRC alone ended without a crash |
| rm5 bodies with slope -1 diagonals extract at about twice their length | LVS of Lg | every spiral is turned so that its diagonals keep their slope |
| a plain Newton start of the op overflows the voltage term of the kit's res_xhigh_po ("out of range for ^"), which voids the run | rf at ss, 1.8 V | `[spice] options = "noopiter"` in `signoff/lna.toml` |

## 9. Limitations

The benches insert each spiral's inductance at the first net of its line in `lna/spirals.list`, the device side, so the extracted winding sits after it. The winding's own C to substrate stays on the floating rm5 bodies and reaches the terminals only in series through them. Neither matches a distributed winding, and both leave Ld's winding C on vdd and Lg's on n_in, where a pi model puts half of it on d2 and g1; on the own R and C netlist that costs about 1.2 dB of S21 (`doc/pex.md`, section 8). The leads' R is in `spirals.list`, and their inductance is not modelled; each lead pair carries opposite currents 2 um apart. Magic's "c" extraction gives the wiring no R.

`tests/lna_sizing.test` case lna-sizing-4 fails and is listed in `signoff/pending`. It holds the classic Re(Zin) = r_ls + r_lg + Ls gm / C at least 1.5 times over the 40 ohm aim; with the layout's C the sizing reaches 40 ohm through the C at n_in and Lg, and the classic value reads 44.6 ohm.
