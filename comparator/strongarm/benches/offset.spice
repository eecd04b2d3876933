* StrongARM comparator offset testbench
* =============================================================================
* offset.spice             bounded offset search of the comparator
* =============================================================================
* offset.tcl fills in the words between at signs and judges every step. Step 0
* and step 1 put the two ends of the range at the input, and steps 2 to 17
* halve the range that holds the trip point. Each step is a transient from
* its own operating point with the clock low, then two clock cycles, and the
* latch nodes and outputs are sampled at the end of every phase. A step's
* input is echoed as a code of @CODES@ to the end of the range, which every
* middle of the search is a whole multiple of, because echo keeps only six
* digits.

.include "@HEADER@"
.include "@NETLIST@"

@INSTANCE@
vsupply vdd  0 dc @VDD@
vclk    clk  0 dc 0 pulse(0 @VDD@ @DELAY@ @EDGE@ @EDGE@ @WIDTH@ @PERIOD@)
vinp    inp  0 dc @VCM@
vinn    inn  0 dc @VCM@
cloadp  outp 0 @CLOAD@
cloadn  outn 0 @CLOAD@

* The output latch has two stable states and a third one between them,
* which an operating point can find; this one starts it low.
.nodeset v(outp)=0 v(outn)=@VDD@

.control
set num_threads=1
set filetype=ascii
option numdgt=12

* The search state is made before any analysis, so that it lives in the
* const plot and outlasts the destroy at the end of every step.
let lo = -@RANGE@
let hi = @RANGE@
let step = 0
let vd = 0
let code = 0
let vp = @VCM@
let vn = @VCM@

* Operating point
* With ramp set, every operating point comes from a transient in which the
* sources rise from zero over 1 us and settle until 5 us.
let ramp = @RAMP@
if ramp gt 0
  option method=gear
  optran 0 0 0 10n 5u 1u
end
echo "offset_ramp $&ramp"
op
write offset_op.raw
let tail = v(vdd) - v(xdut.tail)
echo "offset_tail $&tail"

* Search
while step lt @STEPS@ + 2
  if step eq 0
    let vd = lo
  else
    if step eq 1
      let vd = hi
    else
      let vd = (lo + hi) / 2
    end
  end
  let vp = @VCM@ + vd / 2
  let vn = @VCM@ - vd / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran @TSTEP@ @STOP@
  meas tran r1p find v(xdut.latch_p) at=@RESET_FIRST@
  meas tran r1n find v(xdut.latch_n) at=@RESET_FIRST@
  meas tran e1p find v(xdut.latch_p) at=@EVAL_FIRST@
  meas tran e1n find v(xdut.latch_n) at=@EVAL_FIRST@
  meas tran o1p find v(outp) at=@EVAL_FIRST@
  meas tran o1n find v(outn) at=@EVAL_FIRST@
  meas tran r2p find v(xdut.latch_p) at=@RESET_SECOND@
  meas tran r2n find v(xdut.latch_n) at=@RESET_SECOND@
  meas tran e2p find v(xdut.latch_p) at=@EVAL_SECOND@
  meas tran e2n find v(xdut.latch_n) at=@EVAL_SECOND@
  meas tran o2p find v(outp) at=@EVAL_SECOND@
  meas tran o2n find v(outn) at=@EVAL_SECOND@
  let code = vd / @RANGE@ * @CODES@
  echo "offset_step $&step $&code $&r1p $&r1n $&e1p $&e1n $&o1p $&o1n $&r2p $&r2n $&e2p $&e2n $&o2p $&o2n"
  if step gt 1
    if o2p gt o2n
      let hi = vd
    else
      let lo = vd
    end
  end
  destroy all
  let step = step + 1
end

echo "offset_done 1"
quit
.endc
.end
