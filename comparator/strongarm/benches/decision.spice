* StrongARM comparator decision testbench
* =============================================================================
* decision.spice           pattern of +10 and -10 mV inputs at the clock
* =============================================================================
* decision.tcl fills in the words between at signs, among them the input
* waveforms, which change in the middle of each reset phase, and reads the
* table that the deck writes.

.include "@HEADER@"
.include "@NETLIST@"

@INSTANCE@
vsupply vdd  0 dc @VDD@
vclk    clk  0 dc 0 pulse(0 @VDD@ @DELAY@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
vinp    inp  0 dc @VINP@ pwl(@PWLP@)
vinn    inn  0 dc @VINN@ pwl(@PWLN@)
cloadp  outp 0 @CLOAD@
cloadn  outn 0 @CLOAD@

* time points every 10 ps after each clock edge that turns the outputs over
vtiming timing 0 dc 0 pwl(@GRID@)
rtiming timing 0 1k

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
echo "decision_ramp $&ramp"
op
write decision_op.raw

* Pattern
tran @TSTEP@ @STOP@
let clock = v(clk)
let output_p = v(outp)
let output_n = v(outn)
let latch_p = v(xdut.latch_p)
let latch_n = v(xdut.latch_n)
wrdata decision.txt clock output_p output_n latch_p latch_n

echo "decision_done 1"
quit
.endc
.end
