fo4: FO4 rise and fall delay of the reference inverter

* MODELS
* Only the fet files of the combined library are read. The process file,
* supply, temperature and pfet length come from corner.spice in the run
* folder, which bench/corner_run.sh writes.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param lp=0.15
.include corner.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice

* REFERENCE INVERTER
.subckt ref_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.86 l={lp}
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends

.subckt ref_inv4 a y vdd vss
x1 a y vdd vss ref_inv
x2 a y vdd vss ref_inv
x3 a y vdd vss ref_inv
x4 a y vdd vss ref_inv
.ends

* STIMULUS
* A straight ramp of 0.1 ns from 20% to 80%. The input rises at 1 ns, so
* b rises first and falls at the second edge.
.param t_ramp={0.1n/0.6}

vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n {t_ramp} {t_ramp} 2n 4n)

* CHAIN
* The drive stage carries the measured stage and three side copies, so the
* measured stage sees an FO4 edge. Each of the four copies on b drives four
* more in the load stage. Copies in parallel have their outputs joined.
xdrive in a vdd 0 ref_inv
xside1 a a_side vdd 0 ref_inv
xside2 a a_side vdd 0 ref_inv
xside3 a a_side vdd 0 ref_inv
xdut a b vdd 0 ref_inv
xfanout b c vdd 0 ref_inv4
xload1 c d vdd 0 ref_inv4
xload2 c d vdd 0 ref_inv4
xload3 c d vdd 0 ref_inv4
xload4 c d vdd 0 ref_inv4

.tran 1p 6n

* DELAYS
.meas tran rise_s trig v(a) val={vdd/2} fall=1 targ v(b) val={vdd/2} rise=1
.meas tran fall_s trig v(a) val={vdd/2} rise=1 targ v(b) val={vdd/2} fall=1
.meas tran rise_ps param='rise_s*1e12'
.meas tran fall_ps param='fall_s*1e12'
.meas tran tr_tf param='rise_s/fall_s'
.end
