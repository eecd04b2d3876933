* diff_pair drain capacitance testbench
* =============================================================================
* pair.spice               drain capacitance of the pair under bias
* =============================================================================
* pair.tcl fills in @HEADER@, @NETLIST@ and @CELL@ and reads the echo lines.
* The header sets vdd, the corner and the temperature.

.include "@HEADER@"
.include "@NETLIST@"

* -----------------------------------------------------------------------------
* Preamp bias
* -----------------------------------------------------------------------------
* The tail carries 1 uA per um of gate width of the 4 x 4 um test pair.

.param vcm    = 0.7
.param vdrain = 1.0
.param itail  = 32u

vsupply vdd 0 dc {vdd}
vinput  in  0 dc {vcm}

* -----------------------------------------------------------------------------
* Two copies, one drain driven in each
* -----------------------------------------------------------------------------
* Each drain is held at vdrain by its own source, so the undriven drain, both
* gates and the well are AC ground and only the tail node is left free.

xa      da_a db_a in in s_a vdd @CELL@
itail_a vdd  s_a  dc {itail}
vda_a   da_a 0    dc {vdrain} ac 1
vdb_a   db_a 0    dc {vdrain}

xb      da_b db_b in in s_b vdd @CELL@
itail_b vdd  s_b  dc {itail}
vda_b   da_b 0    dc {vdrain}
vdb_b   db_b 0    dc {vdrain} ac 1

* -----------------------------------------------------------------------------
* Analyses
* -----------------------------------------------------------------------------
* The current into a drain is -i(source), so C = -Im(i) / (2 pi f).

.control
set num_threads=1
op
let vs_a     = v(s_a)
let vs_b     = v(s_b)
let vsupply  = v(vdd)
let vdrain   = v(da_a)
echo "pair_vs_a $&vs_a"
echo "pair_vs_b $&vs_b"
echo "pair_vdd $&vsupply"
echo "pair_vdrain $&vdrain"

ac lin 1 100meg 100meg
let c_da = -imag(i(vda_a)) / (2 * pi * frequency)
let c_db = -imag(i(vdb_b)) / (2 * pi * frequency)
echo "pair_c_da $&c_da"
echo "pair_c_db $&c_db"
quit
.endc

.end
