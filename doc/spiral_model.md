# Spiral inductor model

## 1. Design

The octagonal met5 spiral is described by a lumped pi model. An ideal inductance is placed in series with the kit's met5 resistor at the winding's size, the via4 cuts and the met4 underpass. Half of the winding's capacitance to substrate is placed at each terminal, and the overlap capacitance of the underpass is placed across the terminals. Every resistor and capacitor coefficient is read from the kit's files under `$PDK_ROOT` when the model is called, so the series R follows the res corner and the temperature.

The model is computed by `models/spiral_model.tcl`, which is part of the package `crescent_models` and runs in plain `tclsh`. Its commands are listed below.

| command | returns |
|---|---|
| `crescent::spiral_model PARAMETERS ?TEMP? ?SECTION?` | dictionary of the model figures in SI units, at TEMP in degC (default 27) and the model library section SECTION (default `tt`) |
| `crescent::spiral_subckt NAME PARAMETERS` | text of the subcircuit `NAME A B SUB` |
| `crescent::spiral_for TARGET MAX_DIAMETER ?OPTIONS?` | parameters `turns diameter width spacing` of the spiral with the highest Q whose L is within tolerance of TARGET (in H) |
| `crescent::spiral_inductance PARAMETERS` | L in H from the current-sheet expression alone |
| `crescent::spiral_coefficients ?SECTION?` | every coefficient read from the kit, with the paths of the model library and the tech file |

The parameters are those of the `spiral` primitive (turns, outer diameter flat to flat, width, spacing and lead, in um). The dictionary of `spiral_model` holds the keys below.

| key | unit | meaning |
|---|---|---|
| `l` | H | inductance |
| `r_winding` | ohm | res_generic_m5 at the winding's centre-line body length and width |
| `r_rm5` | ohm | the same at the rm5 length, which is the R that Magic extracts |
| `r_underpass`, `r_via` | ohm | res_generic_m4 of the underpass at its drawn size, and the via4 cuts in parallel |
| `r_series` | ohm | sum of winding, underpass and via R |
| `c_shunt`, `c_a`, `c_b` | F | winding C to substrate, and its halves at A and B |
| `c_overlap` | F | met5 to met4 C where the turns cross the underpass |
| `c_srf`, `srf` | F, Hz | C seen at A with B grounded (`c_overlap + c_shunt / 2`) and the self-resonant frequency with it |
| `q`, `frequency` | 1, Hz | w L / `r_series` at `frequency` (2.44 GHz) |
| `winding_width`, `winding_length`, `rm5_length`, `underpass_width`, `underpass_length` | um | device sizes |
| `via_cuts` | 1 | via4 cuts in the pad |
| `shunt_area`, `shunt_perimeter`, `overlap_area`, `overlap_m5_edge`, `overlap_m4_edge` | um^2, um | the geometry behind the capacitances |

The subcircuit has the ports below. Its resistors are kit devices (`sky130_fd_pr__res_generic_m5`, `sky130_fd_pr__res_generic_m4` and `mrcvia4` with `m` set to the cut count), so a simulation applies its own corner and temperature to them. The inductor is an ideal element because the kit has no inductor model.

| port | connection |
|---|---|
| `A` | outer terminal (met5 lead) |
| `B` | inner terminal (met4 underpass) |
| `SUB` | substrate node of the shunt capacitors |

## 2. Inductance

The inductance is the current-sheet expression for an octagon from Mohan, Hershenson, Boyd and Lee, "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE Journal of Solid-State Circuits, 1999), section III.

L = mu0 n^2 d_avg c1 / 2 * (ln(c2 / rho) + c3 rho + c4 rho^2)

Here c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19, d_avg = (d_out + d_in) / 2, rho = (d_out - d_in) / (d_out + d_in) and d_in = d_out - 2nw - 2(n - 1)s. At 3 turns, 200 um, w = 10 um and s = 2 um it gives 2.43 nH (`tclsh tests/spiral_model.test`, test spiral-model-l-1, at commit 4503f10). The test file holds the model within 15 % of the modified Wheeler expression with the octagon coefficients of the same paper (K1 = 2.25, K2 = 3.55), and the swapped pair fails it, as finding 1 of the design review of the plan requires.

## 3. Series resistance

The metal resistors use the ngspice `r` model of the kit.

R = rsh (l - 2 short) / (w - 2 dw) * (1 + tc1 (T - Tnom) + tc2 (T - Tnom)^2)

The width w and length l are in um because the kit sets `.option scale=1.0u`, and dw is converted from m with that scale. The via4 R is the `res` of `mrcvia4` with the same temperature factor, divided by the number of cuts. The cuts are counted from the via4 area of the pad and the `squares-grid` rule of the GDS output style in the Magic tech file (0.19 um border, 0.8 um cuts at 0.8 um).

Note that ngspice 45 ignores the kit's `tref = 30` ("unrecognized parameter (tref) - ignored") and refers tc1 and tc2 to its TNOM of 27 degC. The model does the same (Tnom = 27 degC), so that it agrees with every bench that holds the kit device. Tests spiral-model-r-7 and spiral-model-r-8 of `tclsh tests/spiral_model.test` run one `sky130_fd_pr__res_generic_m5` at the winding's w and l and the model subcircuit in ngspice (tt at 27 and 85 degC, hh at -40 and 85 degC) and hold the winding R within 1e-6 and the series R within 1e-5 of the model, at commit 4503f10. Referred to 30 degC, the model fails them.

The coefficients are read from the `.lib` section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and the files that it includes. The values of the tt section are listed below, as `echo 'lappend auto_path lib models; package require crescent_models; puts [crescent::spiral_coefficients tt]' | tclsh` prints them at commit d03cf54.

| coefficient | tt value | file under `libs.tech/combined` |
|---|---|---|
| met5 rsh (`sw_sky130_fd_pr__res_generic_m5_rs`) | 0.0275 ohm/sq | `continuous/parameters_res_nom.spice` |
| met5 dw (`-sw_m5_dw/2 - m5_dw/2`) | 0.045 um | `continuous/parameters_res_nom.spice`, `continuous/models_resistors.spice` |
| met5 tc1, tc2 | 3.5e-3, -7.5e-7 | `continuous/models_resistors.spice` |
| met4 rsh, dw | 0.046 ohm/sq, 0.0125 um | the same files |
| met4 tc1, tc2 | 3.424e-3, -7.739e-7 | `continuous/models_resistors.spice` |
| via4 `rcvia4` | 0.38 ohm a cut | `rescap/res_typical__cap_typical.spice` |
| via4 tc1, tc2 | 1.77e-3, -1.6e-7 | `continuous/models_resistors.spice` |
| instance scale | 1e-6 | `continuous/models_global.spice` |

The res corners are the sections that include `parameters_res_high.spice` (`hh` and `hl`, met5 rsh 0.032 ohm/sq and dw 0.13 um) and `parameters_res_low.spice` (`ll` and `lh`, 0.022 ohm/sq and -0.04 um), from the same command with the section name. The via4 value differs between the sections of a pair because it comes from the `rescap` file of each section. The FET corners `ss`, `ff`, `sf` and `fs` carry the nominal resistors.

## 4. Capacitance

The shunt C is the met5 area and perimeter capacitance of the winding polygon. The two terminal squares, which are plain met5 kept on the nets of A and B, are left out, and so is the winding over the underpass, which couples to met4 instead of the substrate. The overlap C is the met5 to met4 area capacitance where the turns cross the underpass below the pad, with the side-overlap terms of the met5 edges over met4 and of the met4 edges under met5. The coupling between turns, the lead, the pad and the underpass capacitance to substrate are not counted.

The coefficients are read from the extract section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, first style (`ngspice`) and its default variant. They are listed below as the same command prints them.

| coefficient | value | tech file line |
|---|---|---|
| met5 area to substrate | 6.32 aF/um^2 | `defaultareacap allm5 metal5` |
| met5 perimeter to substrate | 38.85 aF/um | `defaultperimeter allm5 metal5` |
| met5 to met4 area | 68.33 aF/um^2 | `defaultoverlap allm5 metal5 allm4 metal4` |
| met5 edge over met4 | 82.82 aF/um | `defaultsideoverlap allm5 metal5 allm4 metal4` |
| met4 edge under met5 | 46.98 aF/um | `defaultsideoverlap allm4 metal4 allm5 metal5` |

## 5. Estimates

The self-resonant frequency is estimated as 1 / (2 pi sqrt(L C)) with C = `c_overlap` + `c_shunt` / 2, the capacitance at A with B grounded. The Q is estimated as w L / R at 2.44 GHz with the DC series R. Both are estimates, because the model ignores substrate loss and skin effect.

## 6. Characteristics

The figures below are for section tt at 27 degC. They were generated by `tclsh tools/spiral_table.tcl` at commit 4503f10.

| cell | L (nH) | R winding (ohm) | R rm5 part (ohm) | R underpass (ohm) | R via4 (ohm) | R total (ohm) | C shunt (fF) | C overlap (fF) | SRF (GHz) | Q at 2.44 GHz |
|---|---|---|---|---|---|---|---|---|---|---|
| `crescent_spiral_n2_d160_w10_s2` | 0.991 | 2.449 | 1.863 | 0.203 | 0.0106 | 2.663 | 123.0 | 9.4 | 19.0 | 5.7 |
| `crescent_spiral_n3_d250_w10_s2` | 3.505 | 5.856 | 4.439 | 0.258 | 0.0106 | 6.125 | 294.5 | 18.9 | 6.6 | 8.8 |
| `crescent_spiral_n4_d230_w8_s2` | 5.072 | 8.728 | 6.620 | 0.335 | 0.0152 | 9.077 | 318.9 | 19.3 | 5.3 | 8.6 |

The series R over res corner and temperature is given below in ohm, from the same command at the same commit.

| cell | tt, -40 degC | tt, 27 degC | tt, 85 degC | hh, 27 degC | hh, 85 degC | ll, -40 degC | ll, 27 degC |
|---|---|---|---|---|---|---|---|
| `crescent_spiral_n2_d160_w10_s2` | 2.032 | 2.663 | 3.195 | 3.156 | 3.785 | 1.602 | 2.101 |
| `crescent_spiral_n3_d250_w10_s2` | 4.671 | 6.125 | 7.351 | 7.253 | 8.704 | 3.680 | 4.827 |
| `crescent_spiral_n4_d230_w8_s2` | 6.922 | 9.077 | 10.894 | 10.797 | 12.957 | 5.429 | 7.121 |

## 7. Geometry search

`crescent::spiral_for` counts through every integer turn count, every width and every spacing of its options and every outer diameter in 1 um steps up to the bound. A candidate must be within the tolerance of the target and must pass `crescent::spiral_check`. Of those, the one with the highest Q is returned, and a tie goes to the smaller diameter. The command fails with an error when no candidate fits. Its options are listed below.

| option | default | meaning |
|---|---|---|
| `tolerance` | 0.01 | allowed relative error of L |
| `widths` | 4 6 8 10 12 | track widths in um, at least the met5 minimum of 1.6 um |
| `spacings` | 2.0 | turn spacings in um, at least 1.6 um |
| `max_turns` | 5 | highest turn count, the spiral primitive's own bound |
| `temp`, `section` | 27, tt | conditions of the Q |

The widths stop at 12 um and the spacing stays at 2 um by default, because the DC Q keeps rising with width and with tighter turns while the current crowding at the track edges and the coupling between turns are not modelled.

## 8. Limitations

The model ignores substrate loss, skin effect, proximity effect and the capacitance between turns, so the Q is an upper estimate. Every edge of the winding is given its full fringe capacitance, although neighbouring turns shield part of it. The table below compares the model with Magic's extraction, as the `spiral` bench of `signoff run signoff/primitives.toml` prints them (c_sim_ff, c_model_ff and c_err_pct) at commit 4503f10. The extraction puts less C to substrate than the model, and more so as turns are added, because it counts the shielding between turns.

| cell | extracted C to substrate (fF) | model shunt C (fF) | error |
|---|---|---|---|
| `crescent_spiral_n2_d160_w10_s2` | 108.5 | 123.0 | -11.7 % |
| `crescent_spiral_n3_d250_w10_s2` | 248.1 | 294.5 | -15.8 % |
| `crescent_spiral_n4_d230_w8_s2` | 256.6 | 318.9 | -19.5 % |

The R that Magic extracts covers only the rm5 part of the winding, because the slope -1 diagonals are drawn as plain met5 joints (Magic 8.3 gives a res_generic_m5 body with such a diagonal a negative width). In the table of section 6 the rm5 part is 76 % of the winding R for each of the three cells, so the extracted R is about 24 % under `r_winding` and the spiral_r row stays open. `make check-spiral` holds the extracted pieces to `r_rm5` instead, within the row's 10 %, and read -0.013 to -0.005 % at commit 4503f10.
