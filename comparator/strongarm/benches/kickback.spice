* StrongARM comparator kickback testbench
* =============================================================================
* kickback.spice           inputs driven through 10 kohm, disturbance at them
* =============================================================================
* kickback.tcl fills in the words between at signs and reads the table that
* the deck writes. The sources hold 5 mV either side of the common mode, so
* every cycle decides the same way, and the disturbance is each input's
* departure from its source.

.include "@HEADER@"
.include "@NETLIST@"

@INSTANCE@
vsupply vdd     0   dc @VDD@
vclk    clk     0   dc 0 pulse(0 @VDD@ @DELAY@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
vsrcp   source_p 0  dc @VSOURCEP@
vsrcn   source_n 0  dc @VSOURCEN@
rsrcp   source_p inp @RSOURCE@
rsrcn   source_n inn @RSOURCE@
cloadp  outp    0   @CLOAD@
cloadn  outn    0   @CLOAD@

* time points every 10 ps after each clock edge
vtiming timing  0   dc 0 pwl(@GRID@)
rtiming timing  0   1k

* The output latch has two stable states and a third one between them,
* which an operating point can find; this one starts it low.
.nodeset v(outp)=0 v(outn)=@VDD@

.control
set num_threads=1
set filetype=ascii
set wr_singlescale
set wr_vecnames
option numdgt=12

* Operating point
* With ramp set, every operating point comes from a transient in which the
* sources rise from zero over 1 us and settle until 5 us.
let ramp = @RAMP@
if ramp gt 0
  option method=gear
  optran 0 0 0 10n 5u 1u
end
echo "kickback_ramp $&ramp"
op
write kickback_op.raw

* Cycles
tran @TSTEP@ @STOP@
let clock = v(clk)
let kick_p = v(inp) - v(source_p)
let kick_n = v(inn) - v(source_n)
wrdata kickback.txt clock kick_p kick_n

echo "kickback_done 1"
quit
.endc
.end
