* crux-quadrant threshold DAC: the comparator's inputs through a code step, detector on ideal quadrature clocks
.include header.spice
.include cells.spice

.param freq=3.75e9 edge=15p tstop=72n
.param period={1/freq} qdelay={0.25/freq}

vsupply vdd 0 {vdd}

* OUTPUT CLOCKS
vci ci 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vcib cib 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
vcq cq 0 pulse(0 {vdd} {qdelay} {edge} {edge} {period/2-edge} {period})
vcqb cqb 0 pulse({vdd} 0 {qdelay} {edge} {edge} {period/2-edge} {period})
rci ci clk_i 1k
rcib cib clk_ib 1k
rcq cq clk_q 1k
rcqb cqb clk_qb 1k

* CODE STEP
* thr_code.spice holds one source a bit, each through the 1 kOhm of a register output.
.include thr_code.spice

* DETECTOR, DAC AND COMPARATOR INPUTS
* The comparator's clock is held low, so its inputs carry no kick.
xqpd clk_i clk_ib clk_q clk_qb avg_x avg_xn vdd 0 qpd
xthr thr0 thr1 thr2 thr3 thr4 thr5 avg_x avg_xn vdd 0 thr_dac
vsense sense0 0 {vdd}
xmux clk_i clk_ib clk_q clk_qb avg_x avg_xn sense0 0 0 0 0 inp inn vdd 0 cal_mux
xcomp inp inn 0 0 cmp_out vdd 0 comp
cwinp inp 0 {cwire}
cwinn inn 0 {cwire}
cwavgx avg_x 0 {cwire}
cwavgxn avg_xn 0 {cwire}
.ic v(avg_x)={vdd/2} v(avg_xn)={vdd/2} v(xqpd.mx)={vdd/2} v(xqpd.mxn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

.options method=trap
.tran 4p {tstop} uic
.control
run
wrdata thr_settling.txt v(inp) v(inn) v(clk_i)
.endc
.end
