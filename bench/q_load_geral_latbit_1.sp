q_load_geral_latbit_1: a write of D=1 with 100 fF on Q, D rising 0.4 ns before WE falls

* STIMULUS
* Straight ramps of 0.1 ns from 20% to 80%, WEB switching with WE
.param t_d=1n
.param t_ramp={0.1n/0.6}
.param lead=400p

vsupply vdd 0 {vdd}
vd d 0 pulse(0 {vdd} {t_d} {t_ramp} {t_ramp} 1 2)
vwe we 0 pulse({vdd} 0 {t_d+lead} {t_ramp} {t_ramp} 1 2)
vweb web 0 pulse(0 {vdd} {t_d+lead} {t_ramp} {t_ramp} 1 2)

* BIT UNDER TEST
xdut d we web 0 0 vdd vdd q geral_latbit_1
cq q 0 100f

.tran 2p 8n
.measure tran q_final find v(q) at=7.5n
.measure tran q_final_pct param='100*q_final/vdd'
.end
