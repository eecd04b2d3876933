# LNA bias study

## 1. Design

The LNA is biased by a Vbe/R reference, the subcircuit `lna_bias` in `lna/bias.spice`. A matched nfet pair holds the top of a res_xhigh_po resistor at the emitter voltage of a pnp_05v5 array, so about 4.9 uA (Veb/R) flows in each branch of the core. A pfet mirror copies it 16 times into the mirror reference branch, which carries 79.0 uA at tt and 1.80 V, and there a cascode and a reference device of M1's finger set the diode node vb1. M1 has 50 times the fingers of the reference device and is driven through its 20 kohm res_xhigh_po gate resistor. The DC resistance of the degeneration spiral Ls in its source lowers the copy to 41 times the reference current, and M1 carries 3.261 mA at tt and 1.80 V. The reference current also flows through a resistor above vb1, and the node at its top (vcas) drives the gates of M2 and of the cascode. This low-voltage cascode holds M1's Vds between 0.35 and 0.44 V at every point, so that M1 and the reference device see nearly the same Vds and M2's gate is held apart from the supply. Both nodes are decoupled to vss by MiM arrays. A start-up circuit pulls the core's pfet gates down until vcas rises and then turns itself off. The figures of this section are from the command of section 3 at commit ff3453d.

The Vbe/R reference was chosen over a beta multiplier because its M1 current and gm spread less over the nine binding points and the crossings (section 5). It keeps the supply current at 4.208 mA or less at every binding point, and its current holds within 3.2 % over temperature when the resistor's temperature coefficient is counted (section 6). The beta multiplier reaches 4.788 mA at ff, low R and 1.98 V, and 5.523 mA at ff, low R, 85 degC and 1.62 V.

The ports of `lna_bias` are listed below, with their values at tt, 27 degC and 1.80 V from the command of section 3.

| port | direction | function | value at tt, 1.80 V |
|---|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V | 89 uA drawn |
| `vss` | ground | ground and substrate | |
| `vb1` | output | mirror diode node, to M1's gate resistor | 0.767 V |
| `vcas` | output | cascode gate, to M2's gate | 1.164 V |

## 2. Devices

The devices of `lna_bias` are listed below, with sizes in um. Every size is one that the library's checks accept (`crescent::mos_check`, `crescent::xres_serpentine_check`, `crescent::pnp_array_check` and `crescent::mim_array_check`). The mos primitive keeps every finger within the latch-up reach of its end taps, and `crescent::mos_check` accepts at most 15 fingers of nfet_01v8 at w = 5 um and l = 1 um and 8 fingers of pfet_01v8_lvt at l = 2 um, so the wide devices are written as rows of 8 fingers.

| instance | kit device | size | primitive | role |
|---|---|---|---|---|
| `xq1` | pnp_05v5_W3p40L3p40 | 9 units | `pnp_array`, unit 3.40, centre and outer emitters joined | Veb |
| `xmn1_1` to `xmn1_4` | nfet_01v8 | w 5, l 1, 4 rows of 8 fingers | `mos` | core pair, diode side on the emitter |
| `xmn2_1` to `xmn2_4` | nfet_01v8 | w 5, l 1, 4 rows of 8 fingers | `mos` | core pair, resistor side |
| `xr1` to `xr4` | res_xhigh_po_0p69 | 4 segments of l 10.685 | `xres_serpentine` | core resistor, 134.8 kohm |
| `xmp1`, `xmp2` | pfet_01v8_lvt | w 5, l 2, 4 fingers | `mos` | core mirror |
| `xmp3_1` to `xmp3_8` | pfet_01v8_lvt | w 5, l 2, 8 rows of 8 fingers | `mos` | 16:1 copy into the reference branch |
| `xrcas` | res_xhigh_po_0p69 | 1 segment of l 1.600 | `xres_serpentine` | vcas above vb1, 5.04 kohm |
| `xmc` | nfet_01v8 | w 5, l 0.15, 4 fingers | `mos` | cascode of the reference device |
| `xmr` | nfet_01v8 | w 5, l 0.15, 2 fingers | `mos` | mirror reference device, 1:50 in fingers to M1 |
| `xcb1` | cap_mim_m3_1 | 2 by 2 units of 20 by 20 | `mim_array` | vb1 decoupling, about 3.2 pF |
| `xccas` | cap_mim_m3_1 | 4 by 4 units of 20 by 20 | `mim_array` | vcas decoupling, about 13 pF |
| `xmsu_1` to `xmsu_4` | pfet_01v8 | w 0.42, l 5, four in series | `mos` | start-up pull-up, gate at vcas |
| `xmsd` | nfet_01v8 | w 1, l 1 | `mos` | start-up pull-down, gate at the core node |
| `xmsi` | nfet_01v8 | w 0.42, l 4 | `mos` | start-up injector on the pfet gates |

The resistances are those of `crescent::xres_serpentine_resistance` at tt and 27 degC, for example `echo 'lappend auto_path lib models; package require crescent_models; puts [crescent::xres_serpentine_resistance {width 0.69 length 10.685 segments 4}]' | tclsh`, at commit d03cf54. The MiM values follow from the kit's 2 fF per square um and its 0.15 um dw.

The cascode `xmc` has twice the finger density of M2, which lowers its Vgs by about as much as DIBL lowers M2's, whose drain is at vdd. The reference device's Vds then stays within 26 mV of M1's at the nine binding points (section 4), and M1 copies its reference at nearly the same Vds at every corner.

Three choices depart from the simplest cell. All nine units of the pnp array are used in parallel to lower Veb, and the core pfets are pfet_01v8_lvt, because the pair's sources sit at Veb and body effect puts the core node about 1.51 V above vss at ss, 1.62 V and -40 degC (section 7). A single W0p68L0p68 unit would add Vt ln(46), about 80 mV at -40 degC, from the saturation currents of the kit's model card (1.5e-18 A against 7.1e-18 A for each W3p40L3p40 unit), and would leave the core pfet in triode. A plain Vbe/R was taken in place of a PTAT current from the 1:8 array, because a PTAT current goes as T/R. With the card's body coefficients the resistor falls to 0.871 of its 27 degC value at 85 degC (section 6), so a PTAT current would rise by (358/300)/0.871 = 1.37 there. Veb and the resistor both fall with temperature and largely cancel in Veb/R (section 6).

The beta multiplier (`lna_bias_beta` in `lna/bias_study/beta_multiplier.spice`) shares the reference branch, decoupling and start-up of `lna_bias`. Its core is listed below.

| instance | kit device | size | role |
|---|---|---|---|
| `xmn1` | nfet_01v8 | w 1, l 4, 1 finger | diode side |
| `xmn2` | nfet_01v8 | w 1, l 4, 4 fingers | K = 4 side |
| `xr1`, `xr2` | res_xhigh_po_0p69 | 2 segments of l 6.015 | source resistor, 37.9 kohm |
| `xmp1`, `xmp2` | pfet_01v8_lvt | w 5, l 2, 4 fingers | core mirror |
| `xmsd` | nfet_01v8 | w 2, l 0.5 | start-up pull-down |

Both references are compared at the same M1 current at tt, 27 degC and 1.80 V, with the DC resistance of Ls in place. The Vbe/R core resistor was trimmed to 3.50 mA with a 14:1 copy and M1's source at vss, and is left as it was, so with the 16:1 copy and Ls it gives 3.261 mA. The beta multiplier has the same 16:1 copy, and its resistor length was trimmed again on the 0.005 um grid to that current. 6.015 um remains the nearest length and gives 3.263 mA (section 4). A beta multiplier with short-channel nfets (l = 0.15 um, the finger of M1) was also tried and dropped, because its current followed the supply far more than that of the long-channel core.

## 3. Test conditions

The study runs ngspice on the decks in `lna/bias_study/`. `op.spice` holds the reference, M1 and M2 (nfet_01v8, w = 5 um, l = 0.15 um, 100 fingers each), M1's gate resistor (three res_xhigh_po_0p69 segments of l = 2.115 um, 20.0 kohm) and the DC resistance of Ls. M1's source reaches vss through a res_generic_m5 of w = 10 um and l = 876.39 um, the rm5 part that the layout extracts, in series with 1.0172 ohm for the rest of the spiral's series R (`lna/spirals.list`). At tt and 1.80 V the source sits 11.2 mV above vss, about 3.4 ohm at 3.261 mA, from the command below at commit ff3453d. M1's Vds is taken from its drain to its source. Lg carries no DC current and is left out. Ld is left out as well, and M2's drain is at vdd. `ramp.spice` holds the same circuit with vdd ramped from 0 V and every node starting at zero, and `resistor.spice` holds one core resistor segment. Each corner's header has the sections, order and parameters of the header that `signoff sim` writes for the locked limits: the process, res and cap parameter files, the kit's models, the process corner and the res and cap corner files, seed 1, the temperature and vdd. Every ngspice run uses one thread, and the driver runs four at a time.

The whole study runs with one command from the repository root. It writes its tables to `build/bias_study/tables.md` and the operating points to `build/bias_study/values.csv`, and keeps each run's folder in a new temporary folder unless `--scratch` names one.

    python3 lna/bias_study/run_study.py [--output FOLDER] [--scratch FOLDER]

It makes 114 runs and exits non-zero when a run fails, a value is missing or not finite, ngspice reports an error, an operating point is in the zero state, a bias node rises more than 0.1 V above vdd in a transient, or a start-up check is missed.

The points are listed below. The nine binding points are the three corners of the locked LNA limits at 1.62, 1.80 and 1.98 V and 27 degC. The crossings are those of the architecture, section 9, with passives against transistors at both supply limits.

| point | process | R and C | temp (degC) | vdd (V) |
|---|---|---|---|---|
| tt_1.62, tt_1.80, tt_1.98 | tt | nominal | 27 | 1.62, 1.80, 1.98 |
| ss_1.62, ss_1.80, ss_1.98 | ss | high | 27 | 1.62, 1.80, 1.98 |
| ff_1.62, ff_1.80, ff_1.98 | ff | low | 27 | 1.62, 1.80, 1.98 |
| ss_cold | ss | high | -40 | 1.62 |
| ff_hot | ff | low | 85 | 1.62 |
| ss_lowrc_1.62, ss_lowrc_1.98 | ss | low | 27 | 1.62, 1.98 |
| ff_highrc_1.62, ff_highrc_1.98 | ff | high | 27 | 1.62, 1.98 |
| tt_cold, ff_cold (start-up and temperature only) | tt, ff | nominal, low | -40 | 1.62 |

## 4. Operating points

The Vbe/R reference gives the operating points below, from `python3 lna/bias_study/run_study.py` at commit ff3453d. M1's gm and Vds are taken from its operating point in the full circuit, with Ls in its source. The bias column is the supply current less M2's drain current, and the last column is M1's Vds less that of the reference device `xmr`.

| point | M1 Id (mA) | M1 gm (mS) | Idd (mA) | bias (uA) | M1 Vds - Vdsat (mV) | M1 Vds - xmr Vds (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_1.62 | 3.191 | 50.3 | 3.279 | 87 | 300 | +2 |
| tt_1.80 | 3.261 | 51.1 | 3.350 | 89 | 312 | +8 |
| tt_1.98 | 3.321 | 51.9 | 3.412 | 91 | 322 | +13 |
| ss_1.62 | 2.711 | 45.3 | 2.786 | 75 | 282 | -7 |
| ss_1.80 | 2.768 | 46.0 | 2.845 | 77 | 293 | -2 |
| ss_1.98 | 2.817 | 46.7 | 2.895 | 79 | 302 | +2 |
| ff_1.62 | 3.924 | 57.0 | 4.027 | 103 | 323 | +15 |
| ff_1.80 | 4.019 | 58.2 | 4.124 | 105 | 334 | +21 |
| ff_1.98 | 4.101 | 59.2 | 4.208 | 107 | 344 | +26 |
| ss_cold | 3.099 | 57.4 | 3.185 | 86 | 342 | -4 |
| ff_hot | 3.355 | 43.1 | 3.441 | 86 | 258 | +13 |
| ss_lowrc_1.62 | 3.683 | 57.5 | 3.784 | 101 | 273 | -10 |
| ss_lowrc_1.98 | 3.824 | 59.2 | 3.929 | 106 | 293 | -1 |
| ff_highrc_1.62 | 2.899 | 45.2 | 2.976 | 77 | 329 | +17 |
| ff_highrc_1.98 | 3.033 | 47.0 | 3.112 | 79 | 350 | +28 |

The beta multiplier gives the operating points below, from the same command at the same commit.

| point | M1 Id (mA) | M1 gm (mS) | Idd (mA) | bias (uA) | M1 Vds - Vdsat (mV) | M1 Vds - xmr Vds (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| tt_1.62 | 3.116 | 49.3 | 3.201 | 85 | 292 | +2 |
| tt_1.80 | 3.263 | 51.1 | 3.352 | 89 | 312 | +8 |
| tt_1.98 | 3.400 | 52.8 | 3.493 | 93 | 331 | +13 |
| ss_1.62 | 2.431 | 41.5 | 2.498 | 66 | 247 | -7 |
| ss_1.80 | 2.549 | 43.1 | 2.620 | 70 | 265 | -2 |
| ss_1.98 | 2.662 | 44.6 | 2.736 | 74 | 283 | +2 |
| ff_1.62 | 4.272 | 61.2 | 4.386 | 114 | 354 | +17 |
| ff_1.80 | 4.479 | 63.7 | 4.598 | 119 | 376 | +24 |
| ff_1.98 | 4.664 | 65.9 | 4.788 | 124 | 396 | +31 |
| ss_cold | 1.848 | 38.3 | 1.897 | 48 | 189 | -3 |
| ff_hot | 5.375 | 63.2 | 5.523 | 148 | 436 | +25 |
| ss_lowrc_1.62 | 4.317 | 64.8 | 4.439 | 122 | 332 | -11 |
| ss_lowrc_1.98 | 4.723 | 69.2 | 4.857 | 134 | 379 | -1 |
| ff_highrc_1.62 | 2.426 | 38.8 | 2.489 | 63 | 272 | +14 |
| ff_highrc_1.98 | 2.663 | 42.0 | 2.731 | 69 | 305 | +24 |

## 5. Spread and choice

The spread of M1's current and gm against tt at 1.80 V is summarised below, from the same command at the same commit. The crossings at -40 and 85 degC are taken here with the resistor as ngspice models it, flat over temperature (section 6).

| reference | points | M1 Id (mA) | M1 Id vs tt (%) | M1 gm (mS) | M1 gm vs tt (%) | Idd max (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| Vbe/R | nine binding | 2.711 to 4.101 | -16.9 to +25.8 | 45.3 to 59.2 | -11.4 to +15.8 | 4.208 |
| Vbe/R | crossings | 2.899 to 3.824 | -11.1 to +17.2 | 43.1 to 59.2 | -15.6 to +15.7 | 3.929 |
| beta multiplier | nine binding | 2.431 to 4.664 | -25.5 to +43.0 | 41.5 to 65.9 | -18.9 to +28.9 | 4.788 |
| beta multiplier | crossings | 1.848 to 5.375 | -43.4 to +64.7 | 38.3 to 69.2 | -25.2 to +35.4 | 5.523 |

The Vbe/R reference is built. Its spread is set mostly by the sheet resistance of res_xhigh_po, 15 % either way at the res corners, which moves Veb/R by -13 to +18 %. The rest comes from the supply (+4.1 % from 1.62 to 1.98 V at tt, through the pfet mirror's output conductance and M2's DIBL) and from the ff devices. The highest supply current at a binding point is 4.208 mA at ff, low R and 1.98 V, which leaves 0.792 mA under the 5 mA row. The beta multiplier's current goes as the inverse square of R, and its M1 is in moderate inversion at l = 0.15 um, where the constant-gm property of the core does not carry over. It reaches 4.788 mA at ff, low R and 1.98 V, which leaves 0.212 mA under the idd row, and 5.523 mA at the ff_hot crossing, above it.

With the Vbe/R reference M1 keeps at least 257 mV of Vds - Vdsat at every point of sections 4 and 6 (ff, low R, 85 degC and 1.62 V, with the card's resistor coefficients), and 342 mV at ss, 1.62 V and -40 degC, against the 100 mV required. The beta multiplier leaves 189 mV there, and 168 mV with the card's coefficients. The lowest gm of the Vbe/R reference at a binding point is 45.3 mS at ss and 1.62 V, 11.4 % under tt. Its effect on S21 and NF is read from the LNA's rf testbench (LNA testbenches, section 2), not from this study.

## 6. Temperature and the resistor model

ngspice 45 applies no temperature coefficient to the body of the kit's res_xhigh_po. The body resistor's value holds node voltages (its voltage coefficient), and ngspice then drops the tc1 and tc2 of the model card. The study measures one core segment at tt to show it. The model card column applies the card's body tc1 and tc2 (-2.47e-3 and 2.7e-6 at the nominal sheet resistance, about 25 degC) to the simulated 27 degC value. The figures are from the same command at the same commit.

| temp (degC) | simulated R (kohm) | model card R (kohm) |
| --- | --- | --- |
| -40 | 33.70 | 39.69 |
| 27 | 33.70 | 33.70 |
| 85 | 33.69 | 29.18 |

The study therefore runs every point away from 27 degC a second time, with each res_xhigh_po segment of the reference lengthened or shortened by the card's body factor at that point's res corner. The table below gives both results, from the same command at the same commit.

| reference | point | body R factor | M1 Id (mA) | M1 gm (mS) | Idd (mA) | M1 Vds - Vdsat (mV) | M1 Id, flat R (mA) | Idd, flat R (mA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Vbe/R | ss_cold | 1.182 | 2.682 | 51.4 | 2.755 | 344 | 3.099 | 3.185 |
| Vbe/R | ff_hot | 0.871 | 3.799 | 47.5 | 3.898 | 257 | 3.355 | 3.441 |
| Vbe/R | tt_cold | 1.172 | 3.192 | 57.8 | 3.277 | 365 | 3.661 | 3.761 |
| Vbe/R | ff_cold | 1.162 | 3.932 | 67.9 | 4.035 | 386 | 4.480 | 4.599 |
| beta multiplier | ss_cold | 1.182 | 1.416 | 30.8 | 1.452 | 168 | 1.848 | 1.897 |
| beta multiplier | ff_hot | 0.871 | 6.531 | 73.2 | 6.717 | 475 | 5.375 | 5.523 |
| beta multiplier | tt_cold | 1.172 | 1.815 | 36.9 | 1.861 | 199 | 2.347 | 2.408 |
| beta multiplier | ff_cold | 1.162 | 2.458 | 45.5 | 2.520 | 239 | 3.149 | 3.230 |

With the card's coefficients, the Vbe/R current at ss, 1.62 V and -40 degC is 1.1 % under its value at 27 degC (2.711 mA), and at ff, 1.62 V and 85 degC it is 3.2 % under it (3.924 mA). With the flat resistor that signoff and the crossing run simulate, the current rises at -40 degC with Veb, 14 to 16 % above the corrected value, and ff at -40 degC and 1.62 V reaches an Idd of 4.599 mA. That point is outside the binding points and the crossings, but it must be kept in mind when the crossing run is read. The beta multiplier moves much further, from 1.416 mA at ss and -40 degC to 6.531 mA at ff and 85 degC.

## 7. Core headroom

The Vbe/R core stacks the pfet mirror, the nfet pair and Veb. Its headroom is listed below for the points at 1.62 V, from the same command at the same commit. MP1 is the pfet that feeds the core node (`xmp1`), and MN2 the nfet over the core resistor (`xmn2_1` to `xmn2_4`).

| reference | point | vb1 (V) | vcas (V) | MP1 Vsd (mV) | MP1 Vdsat (mV) | MN2 Vds (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| Vbe/R | tt_1.62 | 0.766 | 1.156 | 328 | 140 | 376 |
| Vbe/R | ss_1.62 | 0.789 | 1.175 | 317 | 125 | 310 |
| Vbe/R | ff_1.62 | 0.732 | 1.126 | 339 | 159 | 439 |
| Vbe/R | ss_cold | 0.828 | 1.271 | 108 | 109 | 70 |
| Vbe/R | ff_hot | 0.715 | 1.043 | 540 | 167 | 669 |
| Vbe/R | ss_lowrc_1.62 | 0.808 | 1.193 | 306 | 141 | 284 |
| Vbe/R | ff_highrc_1.62 | 0.712 | 1.107 | 350 | 141 | 466 |
| beta multiplier | tt_1.62 | 0.765 | 1.144 | 641 | 139 | 859 |
| beta multiplier | ss_1.62 | 0.783 | 1.124 | 662 | 119 | 817 |
| beta multiplier | ff_1.62 | 0.736 | 1.169 | 602 | 166 | 883 |
| beta multiplier | ss_cold | 0.804 | 1.052 | 714 | 85 | 771 |
| beta multiplier | ff_hot | 0.738 | 1.296 | 499 | 211 | 875 |
| beta multiplier | ss_lowrc_1.62 | 0.818 | 1.279 | 513 | 153 | 699 |
| beta multiplier | ff_highrc_1.62 | 0.706 | 1.029 | 733 | 129 | 996 |

At ss, 1.62 V and -40 degC, MP1 of the Vbe/R core sits at the edge of saturation (108 mV against a Vdsat of 109 mV) and MN2 has 70 mV. The core still regulates there, and M1 carries the current of section 4, but this is the point where the Vbe/R reference has least margin.

## 8. Start-up

Each reference was started from zero on a supply ramp of 1 us and of 1 ms at the 17 points of section 3, with the gear method. A start-up passes when M1's current at the end of the run is within 1 % of its operating point and the pull-up and injector together draw at most 50 nA. The summary below is from the same command at the same commit, whose tables give every run.

| reference | ramp | started | core at half current at vdd (V) | M1 within 1 % after the ramp end (us) | worst end vs operating point (%) | start-up current at end, max (nA) |
|---|---|---|---|---|---|---|
| Vbe/R | 1 us | 17 of 17 | 1.52 to 1.77 | 0.1 to 0.6 | 0.00 | 2.06 |
| Vbe/R | 1 ms | 17 of 17 | 0.73 to 1.12 | before the end | 0.00 | 2.06 |
| beta multiplier | 1 us | 17 of 17 | 1.56 to 1.98 | 0.6 to 1.0 | 0.00 | 4.95 |
| beta multiplier | 1 ms | 17 of 17 | 0.83 to 1.02 | before the end | 0.00 | 4.95 |

The highest start-up current of the Vbe/R reference at the end of a ramp is 2.06 nA, at ff with high R and C and 1.98 V. The peak supply current of every ramp equals the final Idd within the 0.01 mA of the command's table, so the start-up causes no overshoot. On the 1 us ramp the weak pull-up charges its node slowly, so the core starts after vdd has passed 1.5 V and M1 settles within 0.6 us of the end of the ramp.

The check was proved on a reference that cannot start. With the injector's gate tied to vss, `lna_bias` at tt and 1.80 V ends the 1 us ramp with M1 at 8.37e-11 A, and the check reports it as not started.

Note that ngspice's default trapezoidal method gave one false transient solution while the study was being set up, on the 1 ms ramp of the beta multiplier at ss and -40 degC. vb1 rose far above the supply and the reference stayed off, while the gear method started it normally. The study therefore uses gear for every ramp and fails any trace in which a bias node rises more than 0.1 V above vdd.

## 9. Known limits

- The spread of M1's current over the nine binding points is -16.9 to +25.8 %, wider on the high side than the 20 % of the architecture's budget. The supply current stays at or under 4.208 mA, but S21 and NF at ss and 1.62 V (gm 45.3 mS) are not part of this study.
- The core has almost no headroom on MP1 at ss, 1.62 V and -40 degC (section 7).
- Mismatch is not part of this study (the core pair, the 16:1 pfet copy and the 1:50 mirror from two fingers of M1's size), and the mc_yield row runs at tt, ss and ff.
- The noise that the bias network puts on M1's gate and its supply rejection at RF were not simulated.
- The temperature results with the card's coefficients rest on scaled resistor lengths, because ngspice drops the body tc of res_xhigh_po. Signoff and the crossing run simulate the flat resistor.
- At tt and 1.80 V M1 carries 3.261 mA at a Vds of 0.391 V, with vcas at 1.164 V. The sizing of the LNA core (`lna/sizing.out`) holds M1 at 3.27 mA, 0.3 % above this current, with M2's gate at 1.164 V. It takes M1's source at vss, without the 11.2 mV that Ls's DC resistance puts on it.
- Only Ls's DC resistance is in the study. Its rm5 part follows the kit's met5 sheet resistance and temperature coefficient, while the 1.0172 ohm of the rest of its series R is the 27 degC value at every point. M2's drain is at vdd, without the DC resistance of Ld.
- M1, M2, the gate resistor and Ls's resistance stand in for the LNA schematic. M1 at 100 fingers is longer than one mos row, for which `crescent::mos_check` accepts at most 33 fingers of w = 5 um at l = 0.15 um.
