* crux-quadrant duty sensing: tail, ring, the four buffers, detector and comparator inputs, codes stepped
.include header.spice
.include sense_cells.spice

.param band=0 vcontrol=0.35 tstop=18n gate0=0.45 sense0=0 sense1=0 sense2=0 sense3=0 sense4=0
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* CONTROL VOLTAGE AND BAND
* A stiff bench source through 1 kOhm stands in for the loop filter's output.
vcontrol vsource 0 {vcontrol}
rcontrol vsource vctrl 1k
ccontrol vctrl 0 200f
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vpreset preset 0 0
vkick kick 0 0

* TRIM AND DUTY CODES, COMPARISON SELECTED
* trim.spice holds one source a bit, as in the mismatch bench's oscillator deck.
.include trim.spice
vsense0 sense0 0 {sense0*vdd}
vsense1 sense1 0 {sense1*vdd}
vsense2 sense2 0 {sense2*vdd}
vsense3 sense3 0 {sense3*vdd}
vsense4 sense4 0 {sense4*vdd}

* TAIL AND RING
xv2i vctrl ibias preset kick vring itail vdd 0 v2i
vcopy itail 0 {vdd/2}
xring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
cwvring vring 0 {cwire}

* I AND Q BUFFERS, OTHER PHASES WITH THEIR RESTORING STAGES
xbufi ph0 ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 di0 di1 di2 di3 di4 clk_i vdd 0 outbuf
xbufib ph4 ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 dib0 dib1 dib2 dib3 dib4 clk_ib vdd 0 outbuf
xbufq ph2 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 dq0 dq1 dq2 dq3 dq4 clk_q vdd 0 outbuf
xbufqb ph6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 dqb0 dqb1 dqb2 dqb3 dqb4 clk_qb vdd 0 outbuf
cli clk_i 0 25f
clib clk_ib 0 25f
clq clk_q 0 25f
clqb clk_qb 0 25f
xr1 ph1 g1 s1 vdd 0 restore
xr3 ph3 g3 s3 vdd 0 restore
xr5 ph5 g5 s5 vdd 0 restore
xr7 ph7 g7 s7 vdd 0 restore
cws1 s1 0 {cwire}
cws3 s3 0 {cwire}
cws5 s5 0 {cwire}
cws7 s7 0 {cwire}

* DETECTORS AND COMPARATOR INPUTS
* The comparator's clock is held low, so its inputs carry no kick.
xqpd clk_i clk_ib clk_q clk_qb avg_x avg_xn vdd 0 qpd
* The threshold DAC at code 32 shifts nothing and loads the detector as in the core.
xthr 0 0 0 0 0 vdd avg_x avg_xn vdd 0 thr_dac
xmux clk_i clk_ib clk_q clk_qb avg_x avg_xn sense0 sense1 sense2 sense3 sense4 inp inn vdd 0 cal_mux
xcomp inp inn 0 0 cmp_out vdd 0 comp
cwinp inp 0 {cwire}
cwinn inn 0 {cwire}
cwavgx avg_x 0 {cwire}
cwavgxn avg_xn 0 {cwire}

* The restoring stages start at their switching point and the averaging at mid-supply, near where each settles.
.ic v(ph0)=0 v(ph4)=0.3 v(vctrl)={vcontrol}
+ v(xbufi.bias)={vdd/2} v(xbufi.xrestore.rest)={vdd/2} v(xbufib.bias)={vdd/2} v(xbufib.xrestore.rest)={vdd/2}
+ v(xbufq.bias)={vdd/2} v(xbufq.xrestore.rest)={vdd/2} v(xbufqb.bias)={vdd/2} v(xbufqb.xrestore.rest)={vdd/2}
+ v(avg_x)={vdd/2} v(avg_xn)={vdd/2} v(xqpd.mx)={vdd/2} v(xqpd.mxn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
+ v(xmux.xsensei.m)={vdd/2} v(xmux.avg_i)={vdd/2} v(xmux.xsensei.mn)={vdd/2} v(xmux.avg_ni)={vdd/2}
+ v(xmux.xsenseib.m)={vdd/2} v(xmux.avg_ib)={vdd/2} v(xmux.xsenseib.mn)={vdd/2} v(xmux.avg_nib)={vdd/2}
+ v(xmux.xsenseq.m)={vdd/2} v(xmux.avg_q)={vdd/2} v(xmux.xsenseq.mn)={vdd/2} v(xmux.avg_nq)={vdd/2}
+ v(xmux.xsenseqb.m)={vdd/2} v(xmux.avg_qb)={vdd/2} v(xmux.xsenseqb.mn)={vdd/2} v(xmux.avg_nqb)={vdd/2}

* The I0 gate settles through its filter in microseconds, so it starts near its operating point. The start
* under uic moves it by several millivolts, which short runs measure and gate0 allows for.
.ic v(vdd)={vdd} v(xv2i.pgate0)={gate0}

.options method=trap
.tran 4p {tstop} uic
.control
run
meas tran gate_start avg v(xv2i.pgate0) from=0.5n to=1n
wrdata duty_sense.txt v(clk_i) v(clk_ib) v(clk_q) v(clk_qb) v(xmux.xsensei.inverted) v(xmux.xsenseib.inverted) v(inp) v(inn)
.endc
.end
