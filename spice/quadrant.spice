* crux-quadrant analog core

.subckt quadrant vdd vss ref_clk ibias clk_i clk_ib clk_q clk_qb fb band0 band1 band2
+ trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 trimq6 trimq7
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimi6 trimi7
+ dutyi0 dutyi1 dutyi2 dutyi3 dutyi4 dutyib0 dutyib1 dutyib2 dutyib3 dutyib4
+ dutyq0 dutyq1 dutyq2 dutyq3 dutyq4 dutyqb0 dutyqb1 dutyqb2 dutyqb3 dutyqb4
+ ratio preset kick swap cmp_clk cmp_out sense0 sense1 sense2 sense3 sense4 thr0 thr1 thr2 thr3 thr4 thr5

* SUPPLY BRANCHES
* Zero-volt sources on each block's supply, so that a bench reads each block's current.
vmosc vdd vdd_osc 0
vmbuf vdd vdd_buf 0
vmpump vdd vdd_pump 0
vmdiv vdd vdd_div 0
vmcal vdd vdd_cal 0

* OSCILLATOR
xosc vdd_osc vdd_buf vss vctrl ibias preset kick band0 band1 band2 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 trimq6 trimq7 trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimi6 trimi7
+ dutyi0 dutyi1 dutyi2 dutyi3 dutyi4 dutyib0 dutyib1 dutyib2 dutyib3 dutyib4 dutyq0 dutyq1 dutyq2 dutyq3 dutyq4 dutyqb0 dutyqb1 dutyqb2 dutyqb3 dutyqb4
+ clk_i clk_ib clk_q clk_qb divclk itail oscillator

* PHASE DETECTOR, PUMP AND FILTER
xpfd ref_clk fb up upb dn dnb vdd_pump vss pfd
xcp up upb dn dnb itail vctrl vdd_pump vss cp
xlpf vctrl vss lpf

* DIVIDER
xdiv2 divclk half halfb vdd_div vss div2
xdiv56 half ratio fb vdd_div vss div56

* QUADRATURE AND DUTY DETECTORS
xqpd clk_i clk_ib clk_q clk_qb avg_x avg_xn vdd_cal vss qpd
xthr thr0 thr1 thr2 thr3 thr4 thr5 avg_x avg_xn vdd_cal vss thr_dac
xmux clk_i clk_ib clk_q clk_qb avg_x avg_xn sense0 sense1 sense2 sense3 sense4 inp inn vdd_cal vss cal_mux
xcomp inp inn swap cmp_clk cmp_out vdd_cal vss comp

* WIRING
cw_vctrl vctrl vss {cwire}
cw_itail itail vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_divclk divclk vss {cwire}
* The divider clock's route gets 6 fF. With only the divider's ten fins of clock gate on it, the buffer's
* 32-fin output stage switched divclk inside one 5 ps time step, and the Newton iterates there ran away at ff.
cdivclk divclk vss {6f*cscale}
cw_half half vss {cwire}
cw_halfb halfb vss {cwire}
cw_fb fb vss {cwire}
cw_avg_x avg_x vss {cwire}
cw_avg_xn avg_xn vss {cwire}
cw_inp inp vss {cwire}
cw_inn inn vss {cwire}
.ends quadrant
