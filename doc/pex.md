# Own R and C extraction

## 1. Design

Blocks with spirals are signed off on the project's own netlist with wire resistance and capacitance, because Magic's resistance extraction ends with a segmentation fault on a cell that holds rm5. `tools/pex.tcl` makes that netlist from the built GDS in two steps. `tools/pex_magic.tcl` runs in Magic batch: it erases every spiral's winding, flattens the layout and extracts it once, writing the result without and with extresist's resistance network. The merge in `netlist/pex.tcl` (package `crescent_pex`) then takes the devices and the resistance network from extresist, every capacitance from the plain extraction, and adds each spiral as the kit's res_generic_m5 with the spiral model's capacitance placed once.

The netlist keeps the schematic's port order and the net names of the top cell's labels. It is checked before it is written: every net's total C, apart from the spiral model's part, must lie within 1 % of the plain extraction.

## 2. Use

The tool is called from the repository root.

```
tclsh tools/pex.tcl --gds build/gds/lna.gds --cell lna --spirals lna/sizing.out \
    --schematic lna/lna.spice --out build/pex/lna.spice
```

`make pex` runs this line for the LNA. Its inputs are set per cell in the Makefile as `PEX_SPIRALS_CELL`, `PEX_SCHEMATIC_CELL` and `PEX_LUMP_CELL`, so `build/pex/CELL.spice` can be made for any cell whose GDS is `build/gds/CELL.gds`. The options are listed below.

| option | meaning |
|---|---|
| `--gds` | the built GDS |
| `--cell` | its top cell |
| `--spirals` | a file with the `spiral NAME NET_A NET_B L` and `spiral_shape NAME turns T diameter D width W spacing S` lines of `sizing.out`; a file without them expects no spiral |
| `--out` | the netlist, ending in `.spice` |
| `--schematic` | optional; the schematic whose subcircuit gives the port order, and whose ports must be the layout's |
| `--lump` | optional; nets written as one node without R, each keeping all of its C |

Two files are written, and the work folder beside them holds Magic's files and log.

| file | contents |
|---|---|
| `build/pex/CELL.spice` | `.subckt CELL` with the devices, `Rspiral_NAME` and `Cspiral_NAME_a`, `_b`, `_ab` for each spiral, the resistors `Rp` and the capacitors `Cp` |
| `build/pex/CELL.spirals` | the spiral list for the benches: `spiral NAME NODE_A NODE_B L r=OHM`, with the nodes where the winding meets its lead and its via pad |
| `build/pex/CELL.work/` | `ext/` (the flat .ext, .res.ext, `plain.spice` and `rc.spice`), `cells/` (each spiral cell extracted alone) and `magic.log` |

A bench takes the netlist as `extracted` and the spiral list in place of `lna/spirals.list`, for example `tclsh lna/benches/rf.tcl lna build/pex/lna.spirals`. The `r` of the list holds only the R of the winding's plain met5 joints, because the lead, pad, via and underpass are wires of the netlist.

## 3. Method

### 3.1 Spirals

A spiral cell is every cell that holds rm5, and its name must be the name of a library spiral. Each is extracted alone first, and its rm5 pieces give the width and the summed length of the res_generic_m5 that is added later; that length must lie within 1 % of the library's rm5 length for the cell. Then rm5 is erased, and the met5 that is then on neither terminal's net is deleted, which removes the joints between the rm5 pieces. The labels A and B are put on the lead's last square and on the via pad, where the winding met them. Extracted alone again, the stripped cell must hold no device and no net but A and B.

Labels of all other subcells are erased before the layout is flattened, so that each net carries only the top cell's labels and the spirals' A and B. The flattened label of an instance at path P is `P.A`, and the .ext file gives its net.

The placed spirals are matched to the expected ones by their pair of nets, in either order. The run fails with a message naming the spiral for each of the cases below, and reports them all at once.

| case | message |
|---|---|
| both ends on one net | `spiral ls (instance ls) is shorted: both terminals are on net vss` |
| expected but not found | `spiral ls (s1 to vss, 3 turns, ...) of lna/sizing.out is missing from the layout` |
| found but not expected | `extra spiral l2 (CELL) between r and s is not in ...` |
| another shape | `spiral l1 between p and q is drawn as CELL, but ... wants ...` |
| two between one pair | `spiral l1: 2 spirals of the layout lie between ...` |

### 3.2 Extraction

The flat cell is extracted once with coupling and a capacitance threshold of 0, written by ext2spice without the network (`plain.spice`), then run through `ext2sim` and `extresist all` and written again with it (`rc.spice`). Two ports on one net are refused between the two, because extresist ends with a segmentation fault on such a net.

The network is read from the .res.ext file and not from `rc.spice`. ext2spice gives a label's node the net's name, which drops the resistor between the label and the net's named node: on the LNA of the layout branch that shorted the 0.35 to 1.15 ohm of the spirals' leads and underpasses. The merge keeps every resistor, so the label nodes stay nodes of their own.

The devices are written as in `rc.spice`, each terminal on its node of the network, and are held against `plain.spice`: the same count, names, models and sizes, and every terminal on the same net. The junction areas (ad, as, pd, ps) may differ, because the plain extraction gives a net's spare diffusion to one device of the net while the network extraction drops it, and the plain ones are written.

### 3.3 Capacitance

Every capacitor of the plain extraction is placed once. A net's C to the substrate net is spread over the net's nodes in proportion to the C that extresist gives each node, which follows the node's share of the metal; a node with a negative share counts as zero, and a net whose shares are all zero is spread equally. Each coupling capacitor joins the two nets' anchors, the node of each net with the largest share. Between two nodes of one net lie a few ohm, so moving a few fF of coupling along the net changes nothing measurable at 2.44 GHz, while spreading it would multiply the elements. The spiral model's shunt C goes from each end of the winding to the substrate net's named node, and its overlap C across the two ends.

extresist's own capacitors are never used. It adds each coupling C to the substrate once more, and it drops C marked as floating; both show in section 4.

### 3.4 Gates

extresist puts each finger's gate terminal at one point between its two contacted heads, joined to each by the poly of half the channel and the head, so the finger counts a quarter of its channel's poly R. A gate fed from both ends acts as a twelfth of it, so the tool takes two thirds of the half channel (sheet R times W / 2 / L, with poly's sheet R from the extract style of Magic's tech file) off each of the two resistors. A gate with another number of resistors, a gate node that two devices share, a resistor to another gate, or a resistor under the half channel is left as it is. `make pex` prints how many gates it changed.

### 3.5 Network reduction

Inner nodes of the network are eliminated by the star-mesh transform, which keeps the resistance between the remaining nodes exact. A node is eliminated when it is no device terminal, label or named node, has at most 16 neighbours, and its C over its conductance is under 0.1 ps. Its capacitors move to its neighbours in proportion to their conductances, so no C is lost. A resistor of 0 ohm from extresist is written as 1 uohm.

## 4. Magic's behaviour

extresist ran on every device kind of the LNA without a crash once the windings were erased, and no way round was needed. The table gives the network that it made on each net of `pex_devices` (`tests/cases/pex_cells.tcl`), before the reduction, with each net's total C in the plain extraction and in extresist's own netlist. The nfet's B and the pnp's collector are the substrate net, which holds the C that the other nets have to it.

| device | net | nodes | R | C plain (fF) | C in extresist's netlist (fF) |
|---|---|---|---|---|---|
| nfet_01v8 w 5, nf 8, l 0.15 | D | 120 | 177 | 12.12 | 23.87 |
| | S | 121 | 180 | 14.97 | 31.54 |
| | G | 86 | 124 | 8.48 | 13.75 |
| | B (substrate) | 1552 | 2529 | 58.77 | 214.43 |
| pfet_01v8_lvt w 5, nf 4, l 2 | D | 60 | 87 | 4.73 | 9.15 |
| | S | 61 | 90 | 8.08 | 21.22 |
| | G | 162 | 240 | 12.46 | 22.41 |
| | B | 159 | 236 | 19.42 | 24.21 |
| cap_mim_m3_1 2 by 2, 10 um | top | 9 | 12 | 19.09 | 37.19 |
| | bottom | 3 | 2 | 25.40 | 41.48 |
| res_xhigh_po 0.69 um, 3 segments | P, N | 2 each | 1 each | 0.73 each | 0.73 each |
| | inner joints | 2 each | 1 each | 0.83 each | 0.24 each |
| pnp_05v5 3 by 3 | E1 | 2 | 1 | 5.73 | 11.46 |
| | E8 | 16 | 19 | 25.28 | 50.44 |
| | B | 1807 | 2816 | 45.77 | 70.68 |

The figures come from `tclsh tools/pex.tcl --gds pex_devices.gds --cell pex_devices --spirals tests/cases/pex_no_spirals.txt --out out/pex_devices.spice` at commit f482b6e, on the cells that `tests/cases/pex_cells.tcl` draws. The faults of Magic 8.3.629 that the method works round are listed below.

| seen | way round |
|---|---|
| extresist ends with a segmentation fault on a cell that holds rm5 (and rm4) | the windings are erased and added from the model |
| extresist ends with a segmentation fault on a net with two ports | the layout is refused before extresist runs |
| extresist adds each coupling C to the substrate once more, and loses C marked floating | its capacitors are not used |
| ext2spice gives a label's node the net's name and drops the resistor to it | the network is read from the .res.ext file |
| extresist writes one node several times at one place, each time with a part of its C | the parts are added; a node written at two places fails |
| `flatten -nolabels` also drops the top cell's labels | the subcells' labels are erased before a plain flatten |

## 5. Tests

`tests/pex.test` draws its layouts at test time with `tests/cases/pex_cells.tcl` and runs the tool on them. Its cases are listed below.

| case | test |
|---|---|
| two met3 wires 100 um long, 5 um wide and 0.3 um apart | every net's C within 1 % of the plain extraction, and the coupling one capacitor of the plain value |
| MiM array of 4 by 5 units of 10 um | every net's C within 1 %, 20 devices |
| extresist's own netlist of both, and the own netlist with its coupling written twice | the check fails |
| a finger between two heads of 1045.84 ohm each (w = 5 um, l = 0.15 um) | acts as 255.14 ohm, not the lumped 522.92 ohm; one or three resistors, a shared gate node, a resistor to another gate or one under the half channel are left as they are; the correction follows W and L; a device without l or with a garbled w fails; poly's sheet R reads 48.2 ohm from the tech file |
| the check on small cases | 1.01 % over and under fails, 0.99 % passes, the worst net found in either order, coupling turned into substrate C fails, a cut, garbled or shorted netlist fails |
| a met3 wire of 100 by 5 um between a port and a label | R within 5 % of 0.047 ohm/sq times 19.8 squares (0.9306 ohm); twice it is told apart |
| one spiral between two ports | one res_generic_m5 at w = 4 um; C on each end equal to the model's `c_a` or `c_b` plus `c_overlap`; every other C within 1 % of a layout drawn with the lead, pad, via and underpass alone; the spiral list's joints R |
| the spiral missing, an extra spiral, a strap across it, another shape, no shape line | the run fails with a message naming the spiral |
| MOS, MiM, res_xhigh_po and pnp in one cell | the run passes the check with 32 devices and an R network |
| two ports on one net, other ports in the schematic, a cut GDS | the run fails |
| the work folder with the .res.ext cut in half, cut at a line, without a net's network or with a garbled resistor, the plain netlist cut, a device moved to another net, the .ext cut, Magic's spiral list garbled | the merge fails |

## 6. Figures

The times below were measured on this machine (8 cores shared with other jobs) at commit f482b6e with `tclsh tools/pex.tcl` on the test cells.

| cell | Magic (s) | merge (s) | nodes before and after reduction |
|---|---|---|---|
| `pex_wires` | 0.6 | 0.0 | 4, 4 |
| `pex_mim` | 0.6 | 0.0 | 47, 27 |
| `pex_spiral` | 1.1 | 2.0 | 4, 4 |
| `pex_devices` | 1.5 | 2.2 | 4166, 214 |

The merge time of a cell with a spiral is mostly the reading of the kit's model files for the spiral model.

The tool was also run on the LNA of branch `layout` at commit 9d5b059, built in a scratch copy in which the spiral's lead maximum was raised to 200 um, with `make pex` at commit cc9cc70. Magic took 6 to 7 s and the merge 7 to 10 s. The network of 27 866 nodes and 41 349 resistors was reduced to 2011 nodes and 13 354 resistors, and `signoff run --only pex,lvs` on a scratch configuration with `extracted = "build/pex/lna.spice"` passed both items (46 devices and 4 ports, 3502 fF and 13 354 resistors of wiring). An ngspice run of the op point, 5 AC points and 5 noise points on the reduced and on the unreduced netlist differed by 0.0001 dB in gain and 5e-6 in output noise, and took 20 s against 52 s.

## 7. Limits

The parasitic resistors are plain resistors at the sheet and contact resistances of Magic's tech file, so they follow neither the res corner nor the temperature; the spirals' res_generic_m5 does both. Each spiral must be a cell of the library placed whole, and a spiral drawn inside the top cell is refused.

The netlist is larger than a C-only extraction, and ngspice's time grows with it. On the trial LNA above, one run of the rf bench at tt and 1.8 V took 59 s on the own netlist, 38 s with the bias network's nets lumped (`--lump`), and 15 s on `signoff extract`'s C-only netlist of the same layout, run one after another on this shared machine.

## 8. The LNA on its own netlist

The LNA is signed off on `signoff`'s "c" extraction, and its rows are not met on its own R and C netlist. The table gives the rf bench's figures on the own netlist for the layouts and sizings tried, each at tt and 1.8 V and at ss and 1.62 V (limits: S21 at least 10 dB, NF at most 5 dB, S11 at most -10 dB). The runs were `signoff sim CONFIG rf --corner C --at vdd=V --samples 0` after `make pex`, with a configuration that sets `extracted = "build/pex/lna.spice"` and takes `build/pex/lna.spirals` (`signoff/lna_rc.toml`, or `signoff/lna.toml` on the attempt branches).

| design | commit | tt, 1.8 V: S21, NF, S11 (dB), idd (mA) | ss, 1.62 V: S21, NF (dB) |
|---|---|---|---|
| step 6 (on "c": 11.68, 3.98, -15.32, 3.34) | 51184ca | 4.19, 6.50, -14.73, 2.27 | 2.23, 7.73 |
| 1: vss return from Ls and vdd on met5 to the ports | 001e74b | 7.61, 5.16, -13.29, 3.21 | 5.30, 6.27 |
| 2: as 1, re-centred on the own netlist (`make lna-parasitics-rc`, three passes) | 586c73e | 8.14, 5.49, -11.72, 3.24 | 6.34, 6.66 |
| 3: as 2 with 12.5 % more M1 current (a ninth xmp3 row, 3.68 mA) | 753bd59 | 8.65, 5.30, -11.63, 3.58 | 6.90, 6.43 |
| 4: as 3 on the m4 return of ee551f1, with the distributed gates of 9c6651e | 2fd8636 | 8.17, 5.33, -12.78, 3.50 | 6.39, 6.51 |

`signoff run signoff/lna_rc.toml` on main's layout at commit d56d2f1 (the step 6 sizing with the return of commit ee551f1) gave S21 from 5.26 dB (ss, 1.62 V) to 10.37 dB (ff, 1.98 V), NF from 4.13 to 6.29 dB and S11 from -13.20 to -11.97 dB over the nine points, against 10.53 to 11.71 dB, 3.04 to 4.97 dB and -15.47 to -13.18 dB on "c". Of its 40 Monte Carlo samples at tt and 1.62 V, 39 gave S21 from 6.48 to 7.77 dB and NF from 5.01 to 5.56 dB, so none met both rows, and one stopped on ngspice's "out of range for ^" in the kit's res_xhigh_po model, which `noopiter` prevents on the "c" netlist. The benches now run such a sample again from a supply ramp (`doc/lna_benches.md`, section 4); the rf bench, run outside signoff on that sample's header and netlist, then read 7.38 dB and 5.18 dB, at 3.272 mA as in the first run. Each iip3 run took over 13 minutes of one core on the own netlist, against seconds on "c", and the run was stopped before they ended.

The sizing's input network puts the match at 2.44 GHz at tt, while the own netlist of designs 2 to 4 matches at 2.34 to 2.38 GHz at tt and 2.25 to 2.29 GHz at ss, so re-centring on the sizing's model has not held S11 and costs gain in band; design 4 reads 9.23 dB, 4.19 dB and 4.34 mA at ff and 1.98 V. Design 3 reads 9.72 dB, 4.21 dB and 4.44 mA at ff and 1.98 V, so the current has about 0.5 mA left under the 5 mA limit. The 40-sample Monte Carlo of design 1 at tt and 1.8 V gave S21 from 7.01 to 7.99 dB. Designs 2, 3 and 4 live on branches `rc2`, `rc` and `rc4`, which main keeps reachable by a merge that takes none of their files. Design 1's return, drawn on m3 and m4, made Magic's full DRC of the LNA end with a segmentation fault in 4 of 20 runs, against none in 88 runs of the step 6 layout, so main took it back. The return now on main (commit ee551f1) runs on m4 and dips to m3 only under the d2 run; its DRC never crashed in 60 runs of Magic alone. On it the step 6 sizing reads 7.59 dB, 5.18 dB, -13.20 dB and 3.19 mA at tt and 1.8 V, and 5.26 dB and 6.29 dB at ss and 1.62 V, about design 1's figures (`signoff sim signoff/lna_rc.toml rf` at ee551f1).

The step 6 layout lost half of M1's current on the own netlist: 20.8 ohm lay between Ls's far end and the vss port, through M1's ring, M2's tap bars and the bias block's 0.8 um vss track, and lifted M1's source by 46 mV. The return of design 1 brought that to 2.26 ohm and the one on main to 2.50 ohm, of which 0.75 ohm is Ls's own underpass lead.

### 8.1 Where the figures go

The table below gives design 1 at tt and 1.8 V with every wire resistor of the own netlist set to 0.1 mohm except those of the nets named, from the same netlist edited by a script outside the repository. Each row moves from the first.

| wire R kept on | S21 (dB) | NF (dB) |
|---|---|---|
| none | 10.46 | 3.98 |
| vss | 9.15 | 4.41 |
| vdd | 10.01 | 3.98 |
| s1 and Ls's A lead | 9.82 | 4.28 |
| x1 and d2 | 10.16 | 4.01 |
| n_in, rfin and Lg's B lead | 10.18 | 4.25 |
| g1 | 10.31 | 4.26 |
| rfout and Ld's leads | 10.01 | 4.00 |
| all (design 1) | 7.61 | 5.16 |

Two further edits of the full netlist locate most of the vss loss. With M1's and M2's bodies on the vss port node, S21 reads 8.28 dB and NF 5.06 dB; each of the 25 body nodes lies 9.5 to 28 ohm from the port, mostly in the tap contacts of its row. With Ls's far end tied to the port, S21 reads 8.05 dB and NF 4.90 dB.

The 1.2 dB between the "c" netlist and the own netlist with no wire R comes from the winding C. The "c" bench inserts each inductance at the spiral's first net and leaves the winding's C on the rm5 joints beyond it, so Ld's C sits on vdd and Lg's on n_in. The own netlist puts half of the model's shunt C at each end, as the pi model does, which adds 172 fF at d2 and 199 fF at g1. The model's shunt C of the three windings (804 fF) is 18 % above what Magic extracts for them in the "c" netlist (682 fF). So the step 6 figures flatter the design, and the sizing of design 2 sees the C at both ends.

`make lna-parasitics-rc` gives the sizing the wire R of the RF paths, each between its terminal groups. On design 1 they read 6.83 ohm from g1's label to M1's 100 gates, 0.96 ohm from M1's sources to Ls, 2.26 ohm from Ls to the vss port, 1.52 ohm from Lg to Cin, 1.96 ohm from M2's drains to Ld and 1.03 ohm from Ld to Cdec. With them the sizing's series R of the input rises from 8.4 to 16.5 ohm and Ld's Q falls from 8.35 to 5.36, which is most of the gain that design 2 does not win back. extresist puts each finger's gate terminal at one point between its two contacted heads, joined to them by about 1.1 kohm each on M1 (`Rp2712` and `Rp2786` of `build/pex/lna.spice` at commit d56d2f1), so a finger counts a quarter of its end-to-end poly R, where the distributed gate of a finger contacted at both ends counts a twelfth. About 3.7 ohm of the 6.83 ohm was that lumping. Since commit 9c6651e the tool gives the distributed value (section 3.4), and the gate feed reads 4.15 ohm on main's layout. There the LNA then reads 7.63 dB, 5.08 dB and -13.09 dB at tt and 1.8 V, and 5.29 dB and 6.20 dB at ss and 1.62 V (`signoff sim signoff/lna_rc.toml rf` at 9c6651e), 0.1 dB less NF than before; the designs of the table above were measured without the correction.

Not tried yet: a lower gate R (fingers fed from both sides, or shorter fingers), more body ties in M1's rows, a lower-R Ls path, and Lg and Ld of higher Q than the model's best at 10 um width. A wider winding was offered to the sizing (widths up to 20 um and a 400 um bound) and the model's Q picked the same spirals.
