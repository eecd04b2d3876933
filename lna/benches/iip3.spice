* LNA two-tone testbench
* =============================================================================
* iip3.spice               two-tone intercept deck of the LNA
* =============================================================================
* iip3.tcl fills in the words between at signs and reads what the deck
* writes. Each tone is 0.02 V peak open-circuit behind 50 ohm, -30 dBm
* available. The 100 ns window from 10 ns holds 244 and 245 periods of the
* tones and 243 and 246 of the products, so all four fall on exact bins.
* The time step is capped at the 5 ps sample step, and linearize puts the
* samples on a uniform grid. reltol and vntol are tightened because at the
* default reltol of 1e-3 the Newton error of the tones reaches the
* products, 50 dB below them.

.include "@HEADER@"
.include "@NETLIST@"

@INSTANCE@
vsupply vdd    0      dc @VDD@
vtone1  tone   0      dc 0 sin(0 0.02 2.44e9)
vtone2  source tone   dc 0 sin(0 0.02 2.45e9)
rsource source rfin   50
rload   rfout  0      50
.options reltol=1e-5 vntol=1e-9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=12

* Operating point
* With ramp set, the op and the start of the transient come from a
* transient in which the sources rise from zero over 1 us and settle until
* 5 us. The op that the bench reads is found with gear integration as in
* rf.spice, and the two-tone transient goes back to the trapezoidal rule.
let ramp = @RAMP@
if ramp > 0
  option method=gear
  optran 0 0 0 10n 5u 1u
end
echo "iip3_ramp $&ramp"
op
write iip3_op.raw
if ramp > 0
  option method=trap
end

* Two tones
tran 5e-12 1.1e-07 1e-08 5e-12
linearize v(rfout)
let vload = v(rfout)
wrdata iip3_wave.txt vload
echo "iip3_done 1"
quit
.endc
.end
