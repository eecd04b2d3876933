# Wide-swing cascode current mirror

## 1. Design

The cell is a 1:N low-voltage cascode current mirror in nfet_01v8 or pfet_01v8. The reference stack holds the mirror device M1 under the cascode M3, and the output stack holds M2 (N times M1's fingers) under M4 (N times M3's). The gates of M1 and M2 join M3's drain at the input IN, and the gates of M3 and M4 form a separate bias terminal VC. A stacked-diode cascode needs two gate-source voltages plus a saturation voltage at its input, which does not fit at 1.62 V, so the cascode bias comes from outside. With VC set for M1's drain to sit a little above its saturation voltage, M1 and M2 see nearly the same drain voltage and the output stays in saturation down to about two saturation voltages from S.

The cell is drawn by `crescent::cascode_mirror_draw` and named `crescent_mirror_<n|p>_r<N>_w<w>_nf<nf>_l<l>_lc<lc>`, for example `crescent_mirror_n_r4_w2_nf2_l2_lc0p5`. `crescent::cascode_mirror_check` rejects every value outside the limits below, a value that is not a number, a parameter the primitive does not have and a device other than the two listed.

| parameter | default | limits | meaning |
|---|---|---|---|
| `device` | `nfet_01v8` | `nfet_01v8` or `pfet_01v8` | kit device of all four transistors |
| `ratio` | 4 | an integer of at least 1 | N, output to input current |
| `w` | 2.0 | at least the kit's 0.42 um, on the 5 nm grid | width of one finger |
| `nf` | 2 | an integer of at least 1 | fingers of M1 and of M3 |
| `l` | 2.0 | at least the kit's 0.15 um, on the 5 nm grid | length of M1 and M2 |
| `lc` | 0.5 | at least the kit's 0.15 um, on the 5 nm grid | length of M3 and M4 |

A unit row must also keep its centre within latch-up reach of its end taps, which limits `nf` to 33 at 0.15 um.

The ports are listed below in their order. For the pfet mirror S and B are normally the supply.

| port | layer | net |
|---|---|---|
| `IN` | met3 | input current, gates of M1 and M2, drain of M3 |
| `OUT` | met3 | output current, drain of M4 |
| `VC` | met3 | cascode bias, gates of M3 and M4 |
| `S` | met2 | sources of M1 and M2 |
| `B` | met1 | bulk, every tap of the cell |

## 2. Layout

The cell holds two `mos` unit cells, each drawn once: the mirror unit (`nf` fingers at `l`) and the cascode unit (`nf` fingers at `lc`), both with a dummy finger and a tap column at each end. N + 1 columns hold one unit of each row. M1 and M3 take column N / 2 (rounded down) and M2 and M4 take the others, so that the output devices lie on both sides of the reference. All columns share the pitch of the wider unit plus the tap spacing, and both units are centred in their column.

The cascode row sits where its source buses overlay the drain buses of the mirror row, and an m2 patch joins the two buses of each column. The nets are wired as follows:

- `S` is an m2 bar along the source buses of the mirror row.
- `IN` is an m3 line across the mirror row with a via2 on both gate side bars of every unit. M3's drain bus rises on m2 to an m3 pad above `OUT` and drops on m4 to that line.
- `DOUT` (M2's drain) is an m3 line over the joined buses of the output columns.
- `VC` is an m3 line across the cascode row, wired like `IN`.
- `OUT` is an m3 line over the cascode drain buses of the output columns, and it passes over M3's drain bus without a via.
- `B` is a met1 ring. The tap columns of the mirror row reach down to its lower side and those of the cascode row up to its upper side.

For the pfet mirror one n-well covers both rows. The internal nets carry the labels `DREF` (M1's drain) and `DOUT`.

LVS sees M1 to M4 as four devices, because the dummies are tied to B and the units of M2 and M4 are merged in parallel. Magic's resistance extraction works on the cell, so it is signed off with "rc".

## 3. Testbench

The `mirror` testbench runs every cell named on its command line in one ngspice operating point, at the corner and supply that signoff sets. Each cell has its own sources, as follows:

- The input current is an ideal source into IN (nfet) or out of IN (pfet), of 5 uA (nfet) or 1.25 uA (pfet) per square of M1, so Iin = density * nf * w / l.
- VC is the gate of a diode-connected copy of one M3 unit (kit device, `nf` fingers of `w` at `lc`) that carries Iin with its source lifted 0.3 V above S by an ideal source. M3 then runs at the copy's current and body bias, so M1's drain sits near 0.3 V above S at every corner and supply.
- OUT is held at half the supply, and S and B are at ground (nfet) or at the supply (pfet).

The bench prints the figures below for each cell. It exits non-zero when ngspice fails, or when a value is missing, repeated or not finite.

| figure | meaning |
|---|---|
| `ratio_err_pct` | 100 (Iout / (N Iin) - 1) |
| `iin_ua`, `iout_ua` | input and output current |
| `m1_margin_mv` to `m4_margin_mv` | least \|Vds\| - \|Vdsat\| over the fingers of M1 to M4 |

The devices are found in the netlist by how they connect, so the bench reads both a schematic and an extracted netlist, where a net is split into pieces named NET__*.

## 4. Test instances

Both test instances use ratio 4 with w = 2 um, nf = 2, l = 2 um and lc = 0.5 um (`crescent_mirror_n_r4_w2_nf2_l2_lc0p5` and `crescent_mirror_p_r4_w2_nf2_l2_lc0p5`, 587.55 um^2 each). The sizes were chosen by simulation of the schematic over tt, ss and ff and 1.62, 1.80 and 1.98 V with this bias.

- The mirror length sets the ratio error that remains from the small drain voltage difference between M1 and M2. At w = 2 um, nf = 2 and lc = 0.5 um the worst error was 0.35 % at l = 0.15 um, 0.07 % at 1 um and 0.04 % at 2 um. The long devices also match better, which the mirror_ratio row does not simulate.
- The input current density keeps Vdsat of M1 and M2 near 0.19 V, so they hold more than 100 mV over it below the 0.3 V lift. The pfet takes a quarter of the nfet's current per square for its lower mobility. Its output stack at 1.62 V then leaves M4 0.51 V, about 400 mV above its saturation voltage.
- The cascode length of 0.5 um keeps Vdsat of M3 and M4 near 0.1 V.

The extracted ("rc") results over the nine points are summarized below, from `signoff run signoff/primitives.toml` at commit 7e135ff.

| cell | Iin | ratio_err_pct | least M1, M2 margin | least M3, M4 margin |
|---|---|---|---|---|
| nfet | 10 uA | -0.065 to -0.034 % | 109 mV (ss) | 348 mV (ff) |
| pfet | 2.5 uA | -0.048 to -0.031 % | 112 mV (ss) | 402 mV (ss) |
