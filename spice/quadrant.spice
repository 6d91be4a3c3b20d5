* crux-quadrant analog core

.subckt quadrant vdd vss ref_clk ibias clk_i clk_ib clk_q clk_qb fb band0 band1 band2
+ trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 trimq6 trimq7
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimi6 trimi7
+ ratio preset kick swap cmp_clk cmp_out

* OSCILLATOR
xosc vdd vss vctrl ibias preset kick band0 band1 band2 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 trimq6 trimq7 trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimi6 trimi7 clk_i clk_ib clk_q clk_qb divclk itail oscillator

* PHASE DETECTOR, PUMP AND FILTER
xpfd ref_clk fb up upb dn dnb vdd vss pfd
xcp up upb dn dnb itail vctrl vdd vss cp
xlpf vctrl vss lpf

* DIVIDER
xdiv2 divclk half halfb vdd vss div2
xdiv56 half ratio fb vdd vss div56

* QUADRATURE DETECTOR
xqpd clk_i clk_ib clk_q clk_qb avg_x avg_xn vdd vss qpd
xcomp avg_x avg_xn swap cmp_clk cmp_out vdd vss comp

* WIRING
cw_vctrl vctrl vss {cwire}
cw_itail itail vss {cwire}
cw_up up vss {cwire}
cw_upb upb vss {cwire}
cw_dn dn vss {cwire}
cw_dnb dnb vss {cwire}
cw_divclk divclk vss {cwire}
cw_half half vss {cwire}
cw_halfb halfb vss {cwire}
cw_fb fb vss {cwire}
cw_avg_x avg_x vss {cwire}
cw_avg_xn avg_xn vss {cwire}
.ends quadrant
