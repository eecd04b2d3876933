* =============================================================================
* strongarm.spice          schematic of the StrongARM comparator with preamp
* =============================================================================
* The values follow comparator/strongarm/sizing.out, and
* tests/comparator_sizing.test holds them to it. Each finger of a matched
* device is its own instance, so that every finger draws its own mismatch as
* in the extracted layout. The benches probe latch_p, latch_n and tail.

.subckt comparator inp inn clk outp outn vdd vss

* -----------------------------------------------------------------------------
* Parameters
* -----------------------------------------------------------------------------

.param pair_finger    = 16
.param pair_length    = 1
.param load_width     = 1.6
.param load_length    = 4
.param bias_finger    = 4
.param bias_length    = 1
.param rbias_segment  = 12.435
.param clock_width    = 8
.param input_finger   = 2
.param input_length   = 0.3
.param cross_width    = 2
.param cross_length   = 0.3
.param reset_width    = 1
.param logic_length   = 0.15
.param buffer_nwidth  = 0.5
.param buffer_pwidth  = 1
.param nor_nwidth     = 1
.param nor_pwidth     = 4

* -----------------------------------------------------------------------------
* Bias: lvt diode on a res_xhigh_po serpentine, tail at twice its current
* -----------------------------------------------------------------------------

xrb1    bias     rb1      vss  sky130_fd_pr__res_xhigh_po_0p69 l={rbias_segment}
xrb2    rb1      rb2      vss  sky130_fd_pr__res_xhigh_po_0p69 l={rbias_segment}
xrb3    rb2      rb3      vss  sky130_fd_pr__res_xhigh_po_0p69 l={rbias_segment}
xrb4    rb3      vss      vss  sky130_fd_pr__res_xhigh_po_0p69 l={rbias_segment}
xmb     bias     bias     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w={bias_finger} l={bias_length}
xmt1    tail     bias     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w={bias_finger} l={bias_length}
xmt2    tail     bias     vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w={bias_finger} l={bias_length}

* -----------------------------------------------------------------------------
* Preamp: lvt pair on NMOS diode loads
* -----------------------------------------------------------------------------
* pre_p rises with inp. The wells of the pair sit at vdd, which lifts the
* tail node and keeps the pair saturated on the diode loads at ff, 85 degC.

xpa1    pre_n    inp      tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_finger} l={pair_length}
xpa2    pre_n    inp      tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_finger} l={pair_length}
xpa3    pre_n    inp      tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_finger} l={pair_length}
xpa4    pre_n    inp      tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_finger} l={pair_length}
xpb1    pre_p    inn      tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_finger} l={pair_length}
xpb2    pre_p    inn      tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_finger} l={pair_length}
xpb3    pre_p    inn      tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_finger} l={pair_length}
xpb4    pre_p    inn      tail vdd  sky130_fd_pr__pfet_01v8_lvt w={pair_finger} l={pair_length}
xln     pre_n    pre_n    vss  vss  sky130_fd_pr__nfet_01v8     w={load_width}  l={load_length}
xlp     pre_p    pre_p    vss  vss  sky130_fd_pr__nfet_01v8     w={load_width}  l={load_length}

* -----------------------------------------------------------------------------
* StrongARM latch
* -----------------------------------------------------------------------------
* clk high evaluates. latch_n falls when pre_p is above pre_n.

xmclk   foot     clk      vss  vss  sky130_fd_pr__nfet_01v8     w={clock_width}  l={logic_length}
xin1    stack_n  pre_p    foot vss  sky130_fd_pr__nfet_01v8     w={input_finger} l={input_length}
xin2    stack_n  pre_p    foot vss  sky130_fd_pr__nfet_01v8     w={input_finger} l={input_length}
xip1    stack_p  pre_n    foot vss  sky130_fd_pr__nfet_01v8     w={input_finger} l={input_length}
xip2    stack_p  pre_n    foot vss  sky130_fd_pr__nfet_01v8     w={input_finger} l={input_length}
xxnn    latch_n  latch_p  stack_n vss sky130_fd_pr__nfet_01v8   w={cross_width}  l={cross_length}
xxnp    latch_p  latch_n  stack_p vss sky130_fd_pr__nfet_01v8   w={cross_width}  l={cross_length}
xxpn    latch_n  latch_p  vdd  vdd  sky130_fd_pr__pfet_01v8     w={cross_width}  l={cross_length}
xxpp    latch_p  latch_n  vdd  vdd  sky130_fd_pr__pfet_01v8     w={cross_width}  l={cross_length}

* reset of the latch and stack nodes while clk is low
xrln    latch_n  clk      vdd  vdd  sky130_fd_pr__pfet_01v8     w={reset_width}  l={logic_length}
xrlp    latch_p  clk      vdd  vdd  sky130_fd_pr__pfet_01v8     w={reset_width}  l={logic_length}
xrsn    stack_n  clk      vdd  vdd  sky130_fd_pr__pfet_01v8     w={reset_width}  l={logic_length}
xrsp    stack_p  clk      vdd  vdd  sky130_fd_pr__pfet_01v8     w={reset_width}  l={logic_length}

* -----------------------------------------------------------------------------
* Output latch
* -----------------------------------------------------------------------------
* The inverters are both low at every clock edge, so each latch node sees the
* same load whatever the last decision was. An output latch driven from the
* latch nodes directly held 3.1 mV of hysteresis in a trial, because its
* gate capacitance follows the last decision.

xbpp    set_p    latch_p  vdd  vdd  sky130_fd_pr__pfet_01v8     w={buffer_pwidth} l={logic_length}
xbpn    set_p    latch_p  vss  vss  sky130_fd_pr__nfet_01v8     w={buffer_nwidth} l={logic_length}
xbnp    set_n    latch_n  vdd  vdd  sky130_fd_pr__pfet_01v8     w={buffer_pwidth} l={logic_length}
xbnn    set_n    latch_n  vss  vss  sky130_fd_pr__nfet_01v8     w={buffer_nwidth} l={logic_length}

* outp = nor(set_p, outn), outn = nor(set_n, outp)
xop1    nor_p    set_p    vdd  vdd  sky130_fd_pr__pfet_01v8     w={nor_pwidth} l={logic_length}
xop2    outp     outn     nor_p vdd sky130_fd_pr__pfet_01v8     w={nor_pwidth} l={logic_length}
xon1    outp     set_p    vss  vss  sky130_fd_pr__nfet_01v8     w={nor_nwidth} l={logic_length}
xon2    outp     outn     vss  vss  sky130_fd_pr__nfet_01v8     w={nor_nwidth} l={logic_length}
xnp1    nor_n    set_n    vdd  vdd  sky130_fd_pr__pfet_01v8     w={nor_pwidth} l={logic_length}
xnp2    outn     outp     nor_n vdd sky130_fd_pr__pfet_01v8     w={nor_pwidth} l={logic_length}
xnn1    outn     set_n    vss  vss  sky130_fd_pr__nfet_01v8     w={nor_nwidth} l={logic_length}
xnn2    outn     outp     vss  vss  sky130_fd_pr__nfet_01v8     w={nor_nwidth} l={logic_length}

.ends comparator
