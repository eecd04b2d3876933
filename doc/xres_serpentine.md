# res_xhigh_po serpentine

## 1. Design

The serpentine is a chain of straight sky130_fd_pr__res_xhigh_po segments of one kit width. Each segment is a vertical body of Magic type `uhrpoly` between two poly resistor contact areas (`xpc`), and neighbouring segments are joined by li1 at alternate ends. Magic extracts every segment as the sized kit device (sky130_fd_pr__res_xhigh_po_0p69 for 0.69 um) with `l` from contact slot to contact slot, and signoff's LVS merges the segments in series. The cell is drawn by `crescent::xres_serpentine_draw` in `lib/xres_serpentine.tcl` and named `crescent_xres_w<width>_l<length>_n<segments>`, for example `crescent_xres_w0p69_l2p115_n3`.

The parameters are listed below. `crescent::xres_serpentine_check` rejects a value outside its limits, a value that is not a number and a device that the tech file does not know.

| parameter | default | limits | meaning |
|---|---|---|---|
| `device` | `res_xhigh_po` | a resistor of the tech file | kit device family |
| `width` | 0.69 | 0.35, 0.69, 1.41, 2.85 or 5.73 um | segment width, one of the kit's sized devices |
| `length` | 10.0 | at least 0.51 um, on the 5 nm grid | kit `l` of one segment, between the contact slot edges |
| `segments` | 2 | an integer of at least 1 | number of segments in series |

The shortest segment is the kit generator's `lmin` of 0.50 um or a drawn body as long as Magic's minimum resistor width (0.35 um plus the 0.16 um extract offset), whichever is longer.

The cell has the two ports below, both on met1 over mcon on the free contact areas. The substrate terminal of every segment is the substrate under the cell, which has no port.

| port | position |
|---|---|
| `P` | bottom contact of the first segment |
| `N` | free contact of the last segment (top for an odd count, bottom for an even one) |

The primitive draws no ring and no dummy segments. The bias isolation resistor of the LNA needs neither matching nor a tight absolute value, and the kit model has no term for the etch of an outer segment, so dummies would add area and two devices that LVS must drop without moving any figure that is checked. A substrate ring is added with `guard_ring` around the drawn cell at the clearance of `crescent::xres_serpentine_ring_clearance` (0.48 um, the resistor's spacing to tap, poly.9). The ring's own default clearance of 0.31 um is under that spacing. A ring at 0.48 um around a four-segment 0.35 um serpentine passed signoff's DRC, LVS and extraction.

## 2. Layout

The layout values below come from the tech file of the library.

| value | um | origin |
|---|---|---|
| contact area length `xres_contact_length` | 2.16 | licon.1c slot of 2.0 um with its li enclosure at both ends |
| segment spacing `xres_space` | 0.48 | poly.9, resistor to poly |
| resistor to tap `xres_diff_space` | 0.48 | poly.9, resistor to diffusion |
| minimum resistor dimension `xres_width` | 0.35 | Magic's P+ poly.1a width rule on `uhrpoly` |
| extract offset | 0.16 | Magic extracts `l` as the drawn body plus 0.16 um |

Segment i is placed at x = i (width + 0.48 um). The body is drawn 0.16 um shorter than `length`, and a contact area of the full segment width is placed at each end. The li joint fills the 0.48 um gap beside the contact areas, at the top after an even segment index and at the bottom after an odd one.

## 3. Resistance model

`crescent::xres_serpentine_resistance PARAMETERS ?TEMP? ?SECTION?` returns the resistance in ohm at TEMP in degC (default 27) and the model library section SECTION (default `tt`). `crescent::xres_serpentine_figures` returns the parts as a dictionary. Each segment is the kit device at zero bias, with a body and two heads.

R = n (rs * leff / wc + 2 * h / (wc + wh) * f_head * k_head(T)) + (n - 1) * R_joint

Here leff = l - dl, weff = w - dw + 2 polycd, wc = weff - kc * max(wk - w, 0) and k_head(T) = 1 + tc1 (T - tnom) + tc2 (T - tnom)^2. The li joint is R_joint = rsh_li * 0.48 / (2.16 - 2 dw_li), with the li model's tc1 and tc2 about 27 degC. The li over a contact area is part of the kit's head and is not counted again.

Every coefficient is read when the model is called, from the `.lib` section of `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` and every file that it includes at any depth. The form of the kit's subcircuit is checked before its numbers are taken. The sized device (for example sky130_fd_pr__res_xhigh_po_0p69) must place the generic one at its own width, and a missing or garbled file, section, parameter or form fails with an error. `crescent::kit_model_library` names another library file in place of the kit's. The tt values are listed below, as `echo 'lappend auto_path lib models; package require crescent_models; puts [crescent::xres_coefficients res_xhigh_po 0.69 tt]' | tclsh` prints them at commit d03cf54.

| coefficient | tt value | file under `libs.tech/combined` |
|---|---|---|
| rs (`sw_sky130_fd_pr__res_xhigh_po_rs`) | 2000 ohm/sq | `continuous/parameters_res_nom.spice` |
| f_head (`sw_poly_head_res`) | 1.0 | `continuous/parameters_res_nom.spice` |
| polycd (`sw_polycd`) | 0 | `continuous/parameters_fet_tt.spice` |
| dl, dw | 0.0592 um, 0.056 um | `continuous/models_resistors.spice` |
| kc, wk | 0.0672, 0.69 um | `continuous/models_resistors.spice` |
| h, wh | 188.2 ohm um, 1.41 um | `continuous/models_resistors.spice` |
| head tc1, tc2, tnom | -4.3e-4, -1.3e-5, 25 degC | `continuous/models_resistors.spice` |
| sized devices | w = 0.35 to 5.73 um | `rescap/sky130_fd_pr__model__res.model.spice` |
| li rsh, dw | 12.3 ohm/sq, -0.0085 um | `continuous/parameters_res_nom.spice`, `continuous/models_resistors.spice` |
| li tc1, tc2 | 6.045e-4, -3.693e-7 | `continuous/models_resistors.spice` |

The res corner sections `hh` and `ll` give rs = 2300 and 1700 ohm/sq with f_head = 1.125 and 0.875. Note that the kit writes `2 sw_polycd` unscaled into a width in um, so the FET corners' polycd of +/-5.5 nm moves weff by only 1.1e-8 um. The model does the same.

## 4. Temperature

The kit gives the body tc1 = -1.47e-3 - 5e-7 * rs (-2.47e-3 at tt) and tc2 = 2.7e-6 about 25 degC. Its value depends on the device voltages, so ngspice 45 turns the body into a behavioural resistor and drops the model card's tc1 and tc2. The model leaves the body at its 25 degC value for the same reason, so that it matches every simulation of the project, and only the heads and the li joints follow the temperature. Test xres-model-6 of `tclsh tests/xres_model.test` runs the kit devices in ngspice at 27, 85 and -40 degC and holds the device part of the model within 1e-6, at commit d03cf54. A simulated bias current through this resistor therefore shows none of the kit's intended -14 % from 25 to 85 degC.

## 5. Geometry search

`crescent::xres_serpentine_for TARGET WIDTH ?OPTIONS?` solves, for each segment count, the length that meets TARGET in ohm, snaps it to the grid and keeps it if the model is within the tolerance. It returns the fewest segments whose outline is at most `aspect` times as tall as it is wide, or else the count that comes closest, because every further segment adds two contact areas. It fails with an error when no count fits. The options are listed below.

| option | default | meaning |
|---|---|---|
| `tolerance` | 0.01 | allowed relative error of R |
| `max_segments` | 50 | highest segment count |
| `max_length` | 50.0 | longest segment in um |
| `aspect` | 3.0 | tallest outline as a multiple of its width |
| `device`, `temp`, `section` | `res_xhigh_po`, 27, `tt` | device family and conditions of R |

The reach runs from one segment of 0.51 um to `max_segments` segments of `max_length`, which at 0.69 um is 1.61 kohm to 7.9 Mohm with the default options. For 20 kohm at 0.69 um the search returns three segments of 2.115 um.

## 6. Characteristics

The test instance `crescent_xres_w0p69_l2p115_n3` is three 0.69 um segments of l = 2.115 um, with an outline of 3.03 um by 6.275 um (24.1 um^2). Its model figures are given below in ohm, from `echo 'lappend auto_path lib models; package require crescent_models; puts [crescent::xres_serpentine_figures {width 0.69 length 2.115 segments 3} TEMP SECTION]' | tclsh` at commit d03cf54.

| section, temperature | body | head | segment | li joint | total |
|---|---|---|---|---|---|
| tt, 27 degC | 6485.17 | 91.99 | 6669.15 | 2.71 | 20012.89 |
| tt, -40 degC | 6485.17 | 89.59 | 6664.35 | 2.60 | 19998.26 |
| tt, 85 degC | 6485.17 | 85.39 | 6655.95 | 2.80 | 19973.47 |
| hh, 27 degC | 7457.95 | 103.49 | 7664.93 | 3.29 | 23001.37 |
| ll, 27 degC | 5512.40 | 80.49 | 5673.38 | 2.10 | 17024.34 |

The `xres` bench drives P with a DC current for about 10 mV into N at ground, in one ngspice run of the extracted cell, and prints `r_err_pct` = 100 (R_simulated - R_model) / R_model with `r_sim_ohm` and `r_model_ohm`. The row xres_r holds it within +/-5 % at tt. The results below are from `signoff run signoff/primitives.toml` at commit 7e135ff.

| netlist | r_sim_ohm | r_model_ohm | r_err_pct |
|---|---|---|---|
| extracted with "rc" | 20247 | 20013 | 1.1698 |
| bare kit devices (test xres-bench-run-1) | 20007.5 | 20012.9 | -0.027 |

## 7. Limitations

Magic's resistance extraction treats each contact area as plain poly of 48.2 ohm/sq, which the kit's head already holds. In the test instance it adds 108 ohm at each joint and 23 ohm at the ports. These 239 ohm, less the 5.4 ohm of li that the model counts, are the +1.17 % that the bench reads, while the bare devices match the model to the li joints alone.

The model is the kit device at zero bias. The kit's voltage factor on the body and its substrate factor stay within 1e-5 of 1 at the bench's 10 mV, and are not modelled at larger voltages. Mismatch is not modelled.

Magic 8.3 drops the URPM layer (79/20) from a cell that it writes to GDS a second time in one session, and after a GDS write it no longer extracts the devices of that cell. The cell then reads back as sky130_fd_pr__res_generic_po and fails LVS. Each cell that holds a serpentine must therefore be written once in a Magic session, or reloaded with `flush` after each write.
