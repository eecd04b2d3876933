# Differential pair

## 1. Design

The cell is a pair of equal devices, A and B, with a common source, drawn as one row of 2 nf fingers between a dummy finger and a tap column at each end. It serves as the input pair of the comparator's preamp, where the offset depends on how well the two halves match in current and in the load that each drain carries. The cell is drawn by `crescent::diff_pair_draw` and named `crescent_pair_<n|p|plvt>_w<w>_nf<nf>_l<l>`, with `_s<strap>` added when the source strap is not the default, for example `crescent_pair_plvt_w4_nf4_l0p5`.

The parameters are listed below. `crescent::diff_pair_check` rejects every value outside these limits.

| parameter | default | limits | meaning |
|---|---|---|---|
| `device` | `nfet_01v8` | `nfet_01v8`, `pfet_01v8` or `pfet_01v8_lvt` | kit device of both halves |
| `w` | 2.0 | at least the kit's 0.42 um, on the 5 nm grid | width of one finger |
| `nf` | 4 | a multiple of 4 | fingers of each device |
| `l` | 0.15 | at least the kit's minimum (0.15 um, or 0.35 um for pfet_01v8_lvt), on the 5 nm grid | gate length |
| `strap` | 0.5 | at least 0.33 um, on the 5 nm grid | height of the met3 source strap and of the drain buses |

The row centre must also lie within 14.9 um of a tap contact for latch-up, which allows 16 fingers per device at L = 0.15 um.

The ports are listed below in their order.

| port | layer | net |
|---|---|---|
| `DA` | met2 | drain of A, bus above the row |
| `DB` | met2 | drain of B, bus below the row |
| `GA` | met1 | gate of A, strap above the row |
| `GB` | met1 | gate of B, strap below the row |
| `S` | met3 | common source, strap along the middle of the row |
| `B` | met1 | bulk, end taps and dummies |

## 2. Layout

The fingers are taken in pairs that share one drain stripe, and the pairs run A B B A along the row, repeated nf / 4 times. At nf = 4 the stripes and fingers read as follows, with each pair in brackets.

```
S (A D_A A) S (B D_B B) S (B D_B B) S (A D_A A) S
```

Every drain stripe is an inner stripe with two contact columns, and both row ends are sources. Each device therefore has nf / 2 drain stripes of one shape and the same drain diffusion, and both devices have their centroid at the centre of the row. Two devices of n pairs each can share a centroid in one row only when n is even, which is why nf must be a multiple of 4. The two end source stripes hold one contact column each, because each serves one finger, and their met2 is widened to hold the via2 of the source strap.

The drain stripes of A rise on met2 to the DA bus above the row and those of B drop to the DB bus below it, and both buses span the whole row. A's gates are contacted at the top and B's at the bottom, so each drain bus lies beside the gate strap of its own device. Every source stripe has a via2 to the met3 strap. The dummies are tied to B, so LVS drops them as shorted devices.

The earlier pattern interleaved single fingers A B B A (stripes D_A S D_B S D_A ...). It gave A three drain stripes, among them both one-column end stripes beside the dummy islands, and B two inner ones. Section 4 gives the imbalance that it caused.

Note that both outermost fingers still belong to A. The dummies lie on diffusion islands of their own, so any effect of the diffusion edge on the outer fingers falls on A alone. Magic extracts no such effect, and the benches do not simulate it.

## 3. Testbench

The `pair` testbench (`primitives/benches/pair.tcl`, which fills in the deck `primitives/benches/pair.spice`) measures the capacitance at each drain of the extracted cell under the bias of the comparator's preamp. The deck holds two copies of the cell, biased as listed below.

| node | bias |
|---|---|
| `GA`, `GB` | 0.7 V, the input common mode |
| `S` | 32 uA from an ideal source at the supply (1 uA per um of gate width of the test instance) |
| `DA`, `DB` | 1.0 V, each from its own source |
| `B` | the supply |

In one copy the source at DA carries a 1 V AC signal, and in the other the source at DB. An AC run at 100 MHz gives the capacitance of each driven drain as C = -Im(I) / (2 pi f), where I is the current of its source. The undriven drain, both gates and the well are AC ground, and only the tail node is free. The bench prints the figures below. It exits non-zero when ngspice fails, when a value is missing, repeated or not finite, when a capacitance is not between 0 and 1 pF, or when a tail node does not lie between the drains and the supply.

| figure | meaning |
|---|---|
| `imbalance_pct` | 100 (C_DA - C_DB) / C_DB |
| `c_da_ff`, `c_db_ff` | capacitance at DA and at DB |
| `vs_v` | tail node voltage |

The bench is proved by two runs in `tests/pair_bench.test`. A stand-in cell (`tests/cases/pair_standin.spice`) holds 24 fF from DA to the well, 20 fF from DB to its gate and 10 kohm from S to each drain, and the bench must read 24 fF, 20 fF and +20 % within 0.01 fF and 0.01 %, with the tail node at 1.16 V. The LVS schematic of the test instance with the kit at tt must read an imbalance of 0.0000 %. Both passed in `tclsh tests/pair_bench.test` at commit 38dfa01.

## 4. Test instance

The test instance is `crescent_pair_plvt_w4_nf4_l0p5` (pfet_01v8_lvt, w = 4 um, nf = 4, l = 0.5 um, 84.215 um^2), extracted with "rc". The row `pair_drain_balance` in `signoff/primitives.toml` holds its imbalance within -2 to +2 % at tt.

The drain capacitances of both patterns are listed below. The tt figure of the pair pattern is from `signoff run signoff/primitives.toml` at commit 38dfa01, and every other figure is from `signoff sim signoff/primitives.toml pair --corner CORNER` at the commit given.

| pattern | commit | corner | C_DA | C_DB | imbalance |
|---|---|---|---|---|---|
| single fingers A B B A | db41e61 | tt | 12.626 fF | 10.799 fF | +16.91 % |
| single fingers A B B A | db41e61 | ss | 13.238 fF | 11.367 fF | +16.45 % |
| single fingers A B B A | db41e61 | ff | 12.222 fF | 10.439 fF | +17.08 % |
| pairs (AA)(BB)(BB)(AA) | 38dfa01 | tt | 10.852 fF | 10.832 fF | +0.18 % |
| pairs (AA)(BB)(BB)(AA) | 38dfa01 | ss | 11.413 fF | 11.398 fF | +0.13 % |
| pairs (AA)(BB)(BB)(AA) | 38dfa01 | ff | 10.502 fF | 10.479 fF | +0.22 % |

The parts of each drain net in the extracted netlists of the same commits are listed below. The wiring C is the sum of the extracted capacitors between the drain net and every other net.

| pattern | drain | diffusion area | diffusion perimeter | wiring C |
|---|---|---|---|---|
| single fingers A B B A | DA | 4.84 um^2 | 26.42 um | 6.549 fF |
| single fingers A B B A | DB | 5.04 um^2 | 18.52 um | 5.230 fF |
| pairs (AA)(BB)(BB)(AA) | DA | 5.04 um^2 | 18.52 um | 5.290 fF |
| pairs (AA)(BB)(BB)(AA) | DB | 5.04 um^2 | 18.52 um | 5.223 fF |

In the single-finger pattern 1.34 fF of DA's extra wiring C was coupling to B from the end drain stripes beside the dummy islands, and those stripes added 7.9 um of diffusion edge. In the pair pattern the wiring differs by 0.07 fF, of which 0.05 fF is coupling to S.
