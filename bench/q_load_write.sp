q_load_write: write of D=1 into the five- and six-column latch bits with Q loaded

* MODELS
* Only the fet files of the combined library are read, because the full
* library takes several times longer to load. The process file, supply and
* temperature come from corner.spice in the run folder, which
* bench/q_load_write.sh writes for each corner. parameters_res_nom is needed
* because models_global refers to the resistor parameters.
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include corner.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice

* STIMULUS
.param t_d=1n                  $ D rise starts
.param t_ramp={0.1n/0.6}       $ 0.1 ns from 20% to 80%
.param lead=150p               $ D rise to WE fall

vsupply vdd 0 {vdd}
vd d 0 pulse(0 {vdd} {t_d} {t_ramp} {t_ramp} 1 2)
vwe we 0 pulse({vdd} 0 {t_d+lead} {t_ramp} {t_ramp} 1 2)
vweb web 0 pulse(0 {vdd} {t_d+lead} {t_ramp} {t_ramp} 1 2)

* INVERTER
.subckt q_load_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* THREE-STATE INVERTER
* The data device sits at the rail and the enable device at the output.
.subckt q_load_tinv a en enb y vdd vss
xpa pmid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xpe y enb pmid vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xna nmid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xne y en nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* FIVE-COLUMN BIT
* The feedback three-state reads pin Q, so the Q load sits inside the loop.
.subckt q_load_five d we web q vdd vss
xin d we web m vdd vss q_load_tinv
xout m q vdd vss q_load_inv
xfb q web we m vdd vss q_load_tinv
.ends

* SIX-COLUMN BIT
.subckt q_load_six d we web q vdd vss
xin d we web m vdd vss q_load_tinv
xloop m qi vdd vss q_load_inv
xfb qi web we m vdd vss q_load_tinv
xout m q vdd vss q_load_inv
.ends

* BITS UNDER TEST
xfive_heavy d we web q_five_heavy vdd 0 q_load_five
xsix_heavy d we web q_six_heavy vdd 0 q_load_six
xfive_light d we web q_five_light vdd 0 q_load_five
xsix_light d we web q_six_light vdd 0 q_load_six
cfive_heavy q_five_heavy 0 100f
csix_heavy q_six_heavy 0 100f
cfive_light q_five_light 0 2f
csix_light q_six_light 0 2f

.option noinit

.control
set num_threads=1

* LEAD SEARCH
set lead_five_heavy = -1
set lead_six_heavy = -1
set lead_five_light = -1
set lead_six_light = -1
foreach lead_ps 0 25 50 75 100 125 150 175 200 225 250 275 300 325 350 375 400 425 450 475 500
  let lead_s = $lead_ps*1p
  alterparam lead = $&lead_s
  reset
  tran 1p 7n 0 5p

  * Q is sampled 5 ns after the WE midpoint.
  let half = 0.5*v(vdd)[0]
  meas tran t_we when v(we)=$&half fall=1
  let t_hold = t_we + 5n
  meas tran qh5 find v(q_five_heavy) at=$&t_hold
  meas tran qh6 find v(q_six_heavy) at=$&t_hold
  meas tran ql5 find v(q_five_light) at=$&t_hold
  meas tran ql6 find v(q_six_light) at=$&t_hold

  if qh5 > half & $lead_five_heavy < 0
    set lead_five_heavy = $lead_ps
  end
  if qh6 > half & $lead_six_heavy < 0
    set lead_six_heavy = $lead_ps
  end
  if ql5 > half & $lead_five_light < 0
    set lead_five_light = $lead_ps
  end
  if ql6 > half & $lead_six_light < 0
    set lead_six_light = $lead_ps
  end

  if $lead_ps = 150
    set q_final_five = "$&qh5"
    set q_final_six = "$&qh6"
    write q_load_write_150ps.raw v(d) v(we) v(web) v(q_five_heavy) v(q_six_heavy) v(q_five_light) v(q_six_light) v(xfive_heavy.m) v(xsix_heavy.m) v(xsix_heavy.qi) v(xfive_light.m) v(xsix_light.m)
  end
  destroy all
end

* RESULTS
* A lead of none means no lead in the list keeps the write.
echo "q_final_five = $q_final_five"
echo "q_final_six = $q_final_six"
if $lead_five_heavy < 0
  echo "write_lead_five_ps = none"
else
  echo "write_lead_five_ps = $lead_five_heavy"
end
if $lead_six_heavy < 0
  echo "write_lead_six_ps = none"
else
  echo "write_lead_six_ps = $lead_six_heavy"
end
if $lead_five_light < 0
  echo "write_lead_five_light_ps = none"
else
  echo "write_lead_five_light_ps = $lead_five_light"
end
if $lead_six_light < 0
  echo "write_lead_six_light_ps = none"
else
  echo "write_lead_six_light_ps = $lead_six_light"
end
.endc

.end
