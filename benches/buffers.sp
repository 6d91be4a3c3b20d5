* crux-quadrant output buffers and quadrature detector, driven by the ring's own node waveforms, trim code stepped
.include header.spice
.include cells.spice

.param tstop=30n

* SUPPLY
vsupply vdd 0 {vdd}

* RING NODES AND TRIM BITS
* drive.spice holds one recorded period of ph0, ph2, ph4 and ph6, repeated, and the trim
* code sequence as one source per bit. The ring's 184-fin stages leave about 100 Ohm at the node.
.include drive.spice
rph0 src0 ph0 100
rph2 src2 ph2 100
rph4 src4 ph4 100
rph6 src6 ph6 100

* BUFFERS AND THEIR LOADS
xbufi ph0 ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 0 0 0 0 vdd clk_i vdd 0 outbuf
xbufib ph4 ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 0 0 0 0 vdd clk_ib vdd 0 outbuf
xbufq ph2 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 0 0 0 0 vdd clk_q vdd 0 outbuf
xbufqb ph6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 0 0 0 0 vdd clk_qb vdd 0 outbuf
cli clk_i 0 25f
clib clk_ib 0 25f
clq clk_q 0 25f
clqb clk_qb 0 25f

* DETECTORS AND COMPARATOR INPUTS
xqpd clk_i clk_ib clk_q clk_qb avg_x avg_xn vdd 0 qpd
* The threshold DAC at code 32 shifts nothing and loads the detector as in the core.
xthr 0 0 0 0 0 vdd avg_x avg_xn vdd 0 thr_dac
xmux clk_i clk_ib clk_q clk_qb avg_x avg_xn vdd 0 0 0 0 inp inn vdd 0 cal_mux
xcomp inp inn 0 0 cmp_out vdd 0 comp
cwinp inp 0 {cwire}
cwinn inn 0 {cwire}

* The restoring stages start at their switching point and the detector and the averaging at mid-supply, near where each settles.
.ic v(xbufi.bias)={vdd/2} v(xbufi.xrestore.rest)={vdd/2} v(xbufib.bias)={vdd/2} v(xbufib.xrestore.rest)={vdd/2}
+ v(xbufq.bias)={vdd/2} v(xbufq.xrestore.rest)={vdd/2} v(xbufqb.bias)={vdd/2} v(xbufqb.xrestore.rest)={vdd/2}
+ v(avg_x)={vdd/2} v(avg_xn)={vdd/2} v(xqpd.mx)={vdd/2} v(xqpd.mxn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
+ v(xmux.xsensei.m)={vdd/2} v(xmux.avg_i)={vdd/2} v(xmux.xsensei.mn)={vdd/2} v(xmux.avg_ni)={vdd/2}
+ v(xmux.xsenseib.m)={vdd/2} v(xmux.avg_ib)={vdd/2} v(xmux.xsenseib.mn)={vdd/2} v(xmux.avg_nib)={vdd/2}
+ v(xmux.xsenseq.m)={vdd/2} v(xmux.avg_q)={vdd/2} v(xmux.xsenseq.mn)={vdd/2} v(xmux.avg_nq)={vdd/2}
+ v(xmux.xsenseqb.m)={vdd/2} v(xmux.avg_qb)={vdd/2} v(xmux.xsenseqb.mn)={vdd/2} v(xmux.avg_nqb)={vdd/2}

* A 4 ps step put up to 0.2 deg of integration error on a code's phase at ff and 3.75 GHz, whatever the crossings
* were read with, and turned carry steps backward. Steps at 2 ps agree with 1 ps to 0.003 deg.
.options method=trap
.tran 2p {tstop} uic
.control
run
wrdata buffers.txt v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) v(avg_x) v(avg_xn)
.endc
.end
