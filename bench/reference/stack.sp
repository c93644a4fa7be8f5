stack: 50% delay of a series stack against the reference inverter

* MODELS
* Only the fet files of the combined library are read. The process file,
* supply and temperature come from corner.spice in the run folder, which
* bench/corner_run.sh writes, and so do the stack settings below.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param n_count=1 p_count=1 n_scale=1 p_scale=1
.include corner.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice

* DEVICES
* Drain and source areas are those that the kit's xschem symbols write for
* one finger (0.29 um of diffusion at each end), so the inner nodes of a
* stack carry their junctions as in the schematic netlists.
.subckt nfet d g s w=0.42
xn d g s 0 sky130_fd_pr__nfet_01v8 w={w} l=0.18
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt pfet d g s vdd w=0.86
xp d g s vdd sky130_fd_pr__pfet_01v8 w={w} l=0.15
+ ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends

.subckt ref_inv a y vdd vss
xp y a vdd vdd pfet
xn y a vss nfet
.ends

.subckt ref_inv4 a y vdd vss
x1 a y vdd vss ref_inv
x2 a y vdd vss ref_inv
x3 a y vdd vss ref_inv
x4 a y vdd vss ref_inv
.ends

* STIMULUS
* A straight ramp of 0.1 ns from 20% to 80% on every gate. Falling outputs
* are measured at the second rise of the input, so that the inner nodes of
* an n stack start where the previous edge left them, as those of a p stack
* do, and not at their leakage level from the operating point.
.param t_ramp={0.1n/0.6}

vsupply vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 0.1n {t_ramp} {t_ramp} 1n 2.2n)

* REFERENCE
xreference in reference vdd 0 ref_inv
xreference_load reference reference_out vdd 0 ref_inv4

* STACK
* Every input of the stack switches at once, as in the lecture's NAND
* example, so the gate behaves as one equivalent inverter. The other
* strip is one reference device.
.if (n_count == 1)
xn1 y in 0 nfet w={0.42*n_scale}
.elseif (n_count == 2)
xn1 y in n1 nfet w={0.42*n_scale}
xn2 n1 in 0 nfet w={0.42*n_scale}
.elseif (n_count == 3)
xn1 y in n1 nfet w={0.42*n_scale}
xn2 n1 in n2 nfet w={0.42*n_scale}
xn3 n2 in 0 nfet w={0.42*n_scale}
.endif

.if (p_count == 1)
xp1 y in vdd vdd pfet w={0.86*p_scale}
.elseif (p_count == 2)
xp1 y in p1 vdd pfet w={0.86*p_scale}
xp2 p1 in vdd vdd pfet w={0.86*p_scale}
.elseif (p_count == 3)
xp1 y in p1 vdd pfet w={0.86*p_scale}
xp2 p1 in p2 vdd pfet w={0.86*p_scale}
xp3 p2 in vdd vdd pfet w={0.86*p_scale}
.endif

xstack_load y y_out vdd 0 ref_inv4

.tran 1p 3.4n

* DELAYS
.meas tran reference_fall_s trig v(in) val={vdd/2} rise=2 targ v(reference) val={vdd/2} fall=2
.meas tran reference_rise_s trig v(in) val={vdd/2} fall=1 targ v(reference) val={vdd/2} rise=1
.meas tran stack_fall_s trig v(in) val={vdd/2} rise=2 targ v(y) val={vdd/2} fall=2
.meas tran stack_rise_s trig v(in) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran fall_ratio param='stack_fall_s/reference_fall_s'
.meas tran rise_ratio param='stack_rise_s/reference_rise_s'
.end
