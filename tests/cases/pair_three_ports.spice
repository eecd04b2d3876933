* =============================================================================
* pair_three_ports.spice   pair netlist with drains and gates only
* =============================================================================

.subckt crescent_pair_plvt_w4_nf4_l0p5 DA DB GA
ca DA GA 24f
cb DB GA 20f
.ends
