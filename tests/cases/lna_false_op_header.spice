* Header that signoff sim wrote for mismatch sample 3 of the rf bench at ss,
* -40 degC and 1.62 V (commit 74aec56), with the kit path as $PDK_ROOT.
* Its plain op is the false state of tests/lna_benches.test.
* ss temp=-40.0 vdd=1.62 sample 3
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=3 
.temp -40.0
.param vdd=1.62
