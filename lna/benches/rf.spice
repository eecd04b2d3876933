* LNA rf testbench
* =============================================================================
* rf.spice                 S-parameter, noise and supply deck of the LNA
* =============================================================================
* rf.tcl fills in the words between at signs and reads what the deck writes.
* The port sources terminate rfin and rfout in 50 ohm in every analysis and
* are noiseless in .noise, so inoise_spectrum is the DUT's own noise referred
* to the open-circuit source voltage.

.include "@HEADER@"
.include "@NETLIST@"

@INSTANCE@
vsupply vdd   0 dc @VDD@
vin     rfin  0 dc 0 ac 1 portnum 1 z0 50
vout    rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
option numdgt=12

* Operating point
* With ramp set, every analysis takes its op from a transient in which the
* sources rise from zero over 1 us and settle until 5 us. It runs with gear
* integration, because under the trapezoidal rule the settled supply
* current moved by about 1 % with the length of the transient.
let ramp = @RAMP@
if ramp > 0
  option method=gear
  optran 0 0 0 10n 5u 1u
end
echo "rf_ramp $&ramp"
op
write rf_op.raw
let idd = -i(vsupply)
echo "rf_idd $&idd"

* Wide sweep, 10 MHz steps
sp lin 1991 1e8 2e10
let delta = S_1_1 * S_2_2 - S_1_2 * S_2_1
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2) / (2 * mag(S_1_2 * S_2_1))
let s11_db = db(S_1_1)
let delta_mag = mag(delta)
wrdata rf_wide.txt s11_db k delta_mag

* Band sweep with noise
* 0.5 MHz is the only step that holds both band edges and 2.44 GHz.
sp lin 168 2.4e9 2.4835e9 1
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
let nf_sp_db = real(NF)
wrdata rf_band.txt s21_db s11_db nf_sp_db

* Noise
* ngspice numbers the noise plots by its own count, so the deck steps back
* one plot to the spectrum and names it in the log.
noise v(rfout) vin lin 168 2.4e9 2.4835e9
setplot previous
echo "rf_noise_plot $curplotname"
wrdata rf_noise.txt inoise_spectrum

echo "rf_done 1"
quit
.endc
.end
