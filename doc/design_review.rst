.. ===========================================================================
.. design_review.rst        findings of the plan reviews and their cover
.. ===========================================================================

=====================
Design review of plan
=====================

1. Findings
===========

The findings below were raised against the plan before design work began,
from the statement of work, the plan and the locked tables alone. Each names a
case that fails, its fix and the test or run that must cover it. Items 12
onwards were worked later from the plan and the specification, without
simulation. Where the covering test does not exist yet, the status
names its row in ``signoff/pending``.

The table lists every finding with its current status.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - The spiral inductance was to be checked against modified Wheeler with
       the square-spiral pair K1 = 3.34, K2 = 2.45. At 3 turns, 200 um outer
       diameter, w = 10 um and s = 2 um that reads 4.18 nH against 2.43 nH
       from the current-sheet expression, so the 15 % check could never pass.
     - high
     - The octagon pair K1 = 2.25, K2 = 3.55, and a test with the pair swapped
       that must fail.
     - ``tests/spiral_model.test``: the model against modified Wheeler with
       the octagon pair at three geometries within 15 %, and the swapped pair
       failing the same comparison. Covered.
   * - 2
     - A series R of 0.029 ohm/sq typed into the spiral model is Magic's
       extraction value, not the kit's res_generic_m5 (0.0275 ohm/sq at
       30 degC with dw and tc1). A 2-turn test spiral reads -10.3 % on the
       spiral_r row, and benches miss the 19 % rise at 85 degC.
     - medium
     - The series R is the kit device at the extracted width and length, with
       rsh, dw and tc1 read from the kit files.
     - The series R of ``models/spiral_model.tcl`` reads rsh, dw, tc1 and tc2
       from the kit, and its tests hold it to ngspice runs of the kit device
       at 27 and 85 degC. The spiral_r row itself stays open for a tool fault
       (item 13, ``primitives:spec:spiral_r``), and the hot crossing is not
       run yet (``own:crossings``).
   * - 3
     - Replacing only the res_generic_m5 of each spiral by a full pi model
       counts the winding capacitance twice. S21 of the sized core fell from
       11.7 to 12.2 dB to 9.1 to 9.9 dB, and S11 rose to -11.1 dB.
     - high
     - The own extraction erases the windings and adds the model's C once.
       Benches insert only the inductance.
     - ``tests/pex.test`` holds the C on each end of a spiral to the
       model's ``c_a`` or ``c_b`` plus ``c_overlap``, and the rest of the
       terminal nets' C within 1 % of a layout drawn without the winding,
       so the plain met5 joints of item 13 are erased too. The LNA itself is
       not extracted yet (``own:pex``).
   * - 4
     - Magic's resistance extraction stops with a segmentation fault on a cell
       with a met5 or met4 resistor marker, so the LNA cannot use "rc".
     - high
     - The LNA is signed off on the project's own R and C extraction
       (``extracted``), held by ``signoff`` to the schematic and to half of
       Magic's capacitance.
     - ``make pex`` (``tools/pex.tcl``, ``doc/pex.md``) and
       ``tests/pex.test`` are written. The LNA layout is signed off for now
       on ``signoff``'s extraction with "c" (``doc/lna_layout.md``), and the
       pex item on the own netlist is still open (``own:pex``). The fault was
       seen again on the spiral test cells ("rc" ended with exit status -11),
       which are therefore extracted with "c", and extresist also ends with
       a segmentation fault on a net with two ports, which ``make pex``
       refuses before it runs.
   * - 5
     - With Cadd at 70 % of the gate capacitance, M1 at half its fingers still
       matches (worst in-band S11 -10.3 to -11.2 dB over the nine points) and
       S21 falls only 2 to 3 dB. Above a Cgs share of about 0.67, deleting
       Cadd no longer moves the match off band.
     - high
     - The sizing evaluates both faults at the nine points and picks a Cgs
       share of about 0.56 to 0.67 where no binding margin is lost. A fault
       still not caught stays listed with its numbers.
     - The fault columns and the share scan of ``lna/sizing.out``. With the
       spirals' series R and Lg's own C at the gate, and the gate's shunt C
       counted, no share makes both faults fail S11: the half-finger fault
       reads -14.2 to -15.0 dB over the nine points at the chosen share of
       0.55 (``lna/sizing.out`` at commit d876e8c), while the deleted Cadd
       reads -8.7 to -8.9 dB and is caught. The half-finger fault is
       expected to become a listed miss when the fault entries are added.
       With the layout's C the sizing at commit 7755982 reads -12.7 to
       -13.5 dB for the half-finger fault and -5.7 to -5.9 dB for the
       deleted Cadd. After extraction (``signoff run signoff/lna.toml`` at
       commit fae2734) the half-finger patch reads -14.02 to -10.70 dB on
       S11, a miss listed as ``lna:faults:half_fingers_s11``, and 8.72 to
       10.08 dB on S21, which half_fingers_s21 catches at ss and ff. The
       deleted Cadd reads -7.73 to -5.24 dB and no_cadd catches it.
   * - 6
     - Operating-point capacitances leave out the overlap terms (Cgg 209 fF
       against 359 fF from an AC run at W = 300 um). A core sized on them gave
       Re(Zin) = 32 ohm and S21 12.4 dB instead of 50 ohm and 14 dB.
     - medium
     - Cgg and Cgd from an AC Y-parameter run of the biased device, and the
       predicted Zin and Gm compared with an AC run of the sized core.
     - ``lna/sizing.tcl`` takes the two-port Y parameters of M1 under its
       cascode from AC runs, and ``tests/lna_sizing.test`` holds its Zin to a
       calculation from the printed two-port and to an AC run of the sized
       core, with the layout's junctions and C since the re-centring.
       Covered. The classic Ls gm / C formula overstated Re(Zin) by more
       than 1.5 times on the schematic sizing, because the gate's shunt C
       divides the degenerated core's real part; with the layout's C the
       sizing reaches 40 ohm through the C at n_in and Lg, the classic value
       reads 44.6 ohm, and case lna-sizing-4 is the listed miss
       ``own:misses:lna-sizing-4``.
   * - 7
     - A beta multiplier on res_xhigh_po gives 1.21 to 1.41 times its typical
       current at ff with low R, and M2's gate at vdd adds 14.5 % from 1.80 to
       1.98 V, so Idd reaches 5.1 to 5.9 mA at ff and 1.98 V.
     - high
     - M2's gate from a decoupled bias node, and the reference chosen by a
       bias study of a beta multiplier against Vbe/R on the pnp array, with a
       low-voltage cascode.
     - The bias study (``doc/lna_bias_study.md``) chose a Vbe/R reference on
       the pnp array, and M2's gate is its decoupled vcas node. On the
       schematic the idd row reads at most 4.20 mA at ff, 1.98 V
       (``signoff run signoff/lna.toml`` at commit d876e8c), and after
       extraction at most 4.16 mA at ff, 1.98 V (commit 7755982). The
       crossing run remains open (``own:crossings``).
   * - 8
     - ``signoff`` refuses a ``post`` script beside a ``command`` bench, so
       the rf bench as planned could not run. A crashed sample printed as
       rf_ok = 0 would also count as one of the two misses that 38 of 40
       allows.
     - high
     - The rf command computes rf_ok from the project's copy of the locked
       limits and exits non-zero on a missing or non-finite s21 or nf.
     - ``tools/rf_ok.py`` and ``tests/test_rf_ok.py`` (9.99 and 10.01 dB,
       4.99 and 5.01 dB, missing, non-finite and garbled inputs), with the rf
       bench exiting non-zero on a missing or non-finite figure. Covered.
   * - 9
     - A pfet_01v8 input pair at vcm = 0.7 V and 1.62 V leaves 5 mV for its
       tail at ss and -40 degC, and with resistive loads the latch inputs sit
       near 0.34 V, where the latch carries 1.9 nA and keeps a stale decision.
     - high
     - A pfet_01v8_lvt input pair (L at least 0.35 um, W L at least 26 um2),
       NMOS diode loads that set the latch input near 1 V, a 0.15 V tail Vds
       assertion at ss, 1.62 V and -40 degC, and an offset bench that fails
       when a step did not reset and resolve. The ``mos`` primitive already
       takes pfet_01v8_lvt with a 0.35 um minimum length.
     - ``comparator/strongarm/sizing.tcl`` asserts the tail Vds and reads
       0.214 V at ss, 1.62 V, -40 degC; ``tests/comparator_sizing.test``
       holds the assertion at 0.15 and 0.1499 V. The pair is pfet_01v8_lvt
       at L = 1 um with 64 um2 a device, and the diode loads put the latch
       input at 0.86 to 1.0 V. The offset bench fails a step that did not
       reset and resolve (``tests/comparator_benches.test``). The slow and
       cold crossing ran once on the schematic (``doc/comparator.md``
       section 5); the crossing study stays open (``own:crossings``).
       The loads give a preamp gain of 2.7 to 3.6, not the planned 5,
       because a gain of 5 leaves the pair no Vsd at ff, 85 degC, 1.62 V.
   * - 10
     - The binding offset row is mean plus and minus 3 sigma within 24 mV. With
       3 mV of nominal offset sigma must stay under 7 mV, and a 40-sample
       sigma reads up to 11 % high.
     - medium
     - A budget of 5.5 mV RSS sigma and 1.5 mV nominal offset for both
       comparators.
     - The StrongARM sizing predicts an RSS sigma of 2.96 mV and asserts the
       5.5 mV budget; on the schematic the 40-sample sigma reads 3.05 mV and
       the nominal offset at most 0.072 mV over the nine points
       (``signoff run signoff/comparator.toml`` at commit 3d4892a), and
       ``make check-offset-prediction`` holds the two sigmas within 35 %.
       The rows wait for the layout (``comparator:spec:*``), the
       continuous-time comparator is not built (``comparator_ct:*``) and
       ``make mc-full`` is not run (``own:mc-full``).
   * - 11
     - The offset bench runs 98 times and the rf bench 76 times in
       ``signoff run``. At 3.4 s for each ngspice start and 1.5 s for each
       search step, CI reaches about 61 minutes on two cores.
     - high
     - The budget counts runs, each issue that adds a bench times one
       extracted run, the search runs inside one transient or in fewer
       steps, and CI is timed pinned to two cores.
     - The timed CI run in each closing note. With the primitives and the
       LNA on its schematic, ``.ci/run`` pinned to two cores took 131 s on a
       clean clone at commit 11bfd86. One rf run on the schematic takes
       4.7 s on one core, of which the kit's library load is about 4.4 s.
       With the LNA laid out, ``.ci/run`` pinned to two cores took 14 min
       20 s at commit b0fd695 (the LNA's spec check 600 s), and one rf run
       on the extracted netlist takes 11.5 s on one core. One offset run of
       the comparator on its schematic, all 18 search steps in one ngspice
       process, takes 2.6 to 3.1 s on one core (commit 3d4892a); the
       extracted run waits for the layout. With the comparator signed off
       on its schematic, ``.ci/run`` pinned to two cores took 12 min 0 s on
       a clean clone at commit f1b608e (the comparator's spec check 162 s).
       With the LNA's five faults and its ring bench it took 10 min 58 s at
       commit fae2734, of which the LNA's faults check took 132 s and its
       spec check 291 s; in that run the LNA's DRC ended with a segmentation
       fault of Magic on the layout of 001e74b, which main has since
       reverted. Open while benches are added.
   * - 12
     - The fallback offset search spans only the 24 mV of the row's limit. A
       sample with a 60 mV offset resolves normally and reads about 24 mV.
       With 39 samples of zero mean and 5 mV sigma plus that one, the true
       figures (mean 1.5 mV, sigma 10.7 mV, mean plus 3 sigma 34 mV) fail both
       rows, but the clipped ones (0.6 mV, 6.3 mV, 19 mV) pass them.
     - high
     - The search spans well beyond the limit (at least 100 mV each way),
       tries both ends first and exits non-zero unless they give opposite
       decisions, so a sample outside the range fails instead of reading as
       the end of the range.
     - The offset bench searches +-100 mV in 16 steps after both ends, and
       ``tests/comparator_benches.test`` reads known offsets of 7 and 60 mV
       within 0.1 mV and fails offsets of +150 and -150 mV and swapped
       outputs. Covered for the StrongARM comparator.
   * - 13
     - Found while drawing the spiral, not by a review. Magic 8.3.629 gives a
       res_generic_m5 body that holds a slope -1 diagonal a negative width and
       about twice its length (a mirrored L-bend read w = -2834.8k and
       l = 138.53 for 67.28 um), so a winding drawn wholly as rm5 extracts
       to a resistor of the wrong size and fails LVS.
     - high
     - The slope -1 diagonals are drawn as plain met5 joints, and each rm5
       piece turns through one slope +1 diagonal, which Magic measures along
       the centre line. The extracted device then holds 76 % of the winding,
       so the spiral_r row cannot hold the whole series R.
     - ``primitives:spec:spiral_r`` stays open with a ``tool:`` reason, and
       ``make check-spiral`` holds the extracted pieces to the model's R of
       the same pieces within the row's 10 %. Covered as far as the tool
       allows.
   * - 14
     - Raised in the review of the LNA layout and the own extraction. With
       extresist, Magic adds each coupling capacitance to ground once more.
       Two met3 wires 0.3 um apart read 10.9 fF to substrate plainly and
       21.5 fF with extresist, and a 4 by 5 MiM array gained 233 fF on its
       bottom plate, which would move the match from 2.48 to 2.55 GHz.
     - high
     - The resistor network from extresist, and every capacitance from the
       plain extraction spread over each net's nodes.
     - ``tests/pex.test``: pex-wires-1 and pex-mim-1 hold every net's C
       within 1 % of the plain extraction on two coupled wires and on a 4 by
       5 MiM array, and pex-doubled-1 to 3 fail Magic's extresist netlist
       and a netlist with the coupling written twice. Covered. The LNA is
       not yet signed off on the own netlist (``own:pex``).
   * - 15
     - Raised in the same review. With a strap from s1 to vss the own
       extraction refuses the layout (spiral ls is shorted), and ``signoff``
       counts a failed build as no catch, although LVS would catch the
       short.
     - medium
     - The ls_shorted entry's build remakes only the layout and GDS that
       LVS reads, and the own extraction keeps refusing a shorted spiral.
     - The ls_shorted fault of ``signoff/lna.toml`` with the build
       ``make build/gds/lna.gds``, caught by lvs in ``signoff run
       signoff/lna.toml`` at commit fae2734 (net s1 of the schematic
       unmatched), and ``tests/pex.test`` pex-spiral-7, in which a spiral
       shorted by a strap fails. Covered.
   * - 16
     - Raised in the layout work of step 6. The plan's LNA has no element
       that holds the output stable once M2's drain-to-source metal C is
       drawn: about 1.2 fF a finger (151 fF) turns the output's conductance
       negative above about 3.5 GHz, and a schematic run with only 50 fF
       between d2 and x1 already read delta above 1.
     - high
     - A 760 ohm res_xhigh_po from rfout to vss (``xrstab``), at a cost of
       about 0.5 dB of S21. This changes the plan's architecture, which
       the project cannot edit.
     - The k and delta rows of ``signoff/lna.toml`` over 0.1 to 20 GHz at
       the nine points: K at least 3.87 and delta at most 0.983 in
       ``signoff run signoff/lna.toml`` at commit ee551f1. Covered.
   * - 17
     - Raised in the own R and C extraction (step 7). The benches of the
       "c" netlist insert each spiral's inductance at its device-side net
       and leave the winding's C on the rm5 joints beyond it, so Ld's C sits
       on vdd and Lg's on n_in. A pi model puts half of it on d2 and g1, and
       the own netlist with every wire R zeroed reads 1.2 dB less S21 than
       the "c" netlist at tt, 1.8 V.
     - high
     - Sign off on the own netlist, which places the model's C at both
       ends, and size on its parasitics (``make lna-parasitics-rc``).
     - ``doc/pex.md`` section 8: four recorded designs on the own netlist,
       none meeting S21 and NF at ss, 1.62 V. Open (``own:pex``).
   * - 18
     - The copied limits held mc_yield at tt alone; the statement binds
       it at tt, ss and ff.
     - high
     - Copy the locked limits, which run all three.
     - ``lna:spec:mc_yield``: 0.625 at ss, 1.62 V. Open.
