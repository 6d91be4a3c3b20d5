* crux-quadrant ring pull by the trim: ring with the I and Q buffers, Q code 0, 255, 0 at two operating points
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param banda=0 vcontrola=0.35 bandb=7 vcontrolb=0.35 tswitch=9n
.param a0={banda - 2*floor(banda/2)} a1={floor(banda/2) - 2*floor(banda/4)} a2={floor(banda/4)}
.param c0={bandb - 2*floor(bandb/2)} c1={floor(bandb/2) - 2*floor(bandb/4)} c2={floor(bandb/4)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* OPERATING POINTS
* The first point holds until tswitch, then band and control voltage move to the second.
vcontrol vsource 0 pwl(0 {vcontrola} {tswitch} {vcontrola} {tswitch+100p} {vcontrolb})
rcontrol vsource vctrl 1k
ccontrol vctrl 0 200f
vband0 band0 0 pwl(0 {a0*vdd} {tswitch} {a0*vdd} {tswitch+20p} {c0*vdd})
vband1 band1 0 pwl(0 {a1*vdd} {tswitch} {a1*vdd} {tswitch+20p} {c1*vdd})
vband2 band2 0 pwl(0 {a2*vdd} {tswitch} {a2*vdd} {tswitch+20p} {c2*vdd})
vpreset preset 0 0
vkick kick 0 0

* TRIM CODE
* Q at code 0, 255, then 0 again at each point; the I buffers take the complement.
vtrimq tq 0 pwl(0 0 5n 0 5.02n {vdd} 7n {vdd} 7.02n 0 12n 0 12.02n {vdd} 14n {vdd} 14.02n 0)
vtrimi ti 0 pwl(0 {vdd} 5n {vdd} 5.02n 0 7n 0 7.02n {vdd} 12n {vdd} 12.02n 0 14n 0 14.02n {vdd})
* Each bit reaches the buffers through the 1 kOhm of its own register output.
rtq0 tq tq0 1k
rtq1 tq tq1 1k
rtq2 tq tq2 1k
rtq3 tq tq3 1k
rtq4 tq tq4 1k
rtq5 tq tq5 1k
rtq6 tq tq6 1k
rtq7 tq tq7 1k
rti0 ti ti0 1k
rti1 ti ti1 1k
rti2 ti ti2 1k
rti3 ti ti3 1k
rti4 ti ti4 1k
rti5 ti ti5 1k
rti6 ti ti6 1k
rti7 ti ti7 1k

* TAIL AND RING
xv2i vctrl ibias preset kick vring itail vdd 0 v2i
vcopy itail 0 {vdd/2}
xring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
cwvring vring 0 {cwire}

* I AND Q BUFFERS, OTHER PHASES WITH THEIR RESTORING STAGES
xbufi ph0 ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 0 0 0 0 vdd clk_i vdd 0 outbuf
xbufib ph4 ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 0 0 0 0 vdd clk_ib vdd 0 outbuf
xbufq ph2 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 0 0 0 0 vdd clk_q vdd 0 outbuf
xbufqb ph6 tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 0 0 0 0 vdd clk_qb vdd 0 outbuf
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

.ic v(ph0)=0 v(ph4)=0.3 v(vctrl)={vcontrola}
* The I0 gate settles through its filter in microseconds, so it starts near its operating point. The start
* under uic moves it by several millivolts, which a 1 ns run (tkick) measures and gate0 allows for.
.ic v(vdd)={vdd} v(xv2i.pgate0)={gate0}

.options method=trap
.param tkick=0
.tran 4p {tkick > 0 ? tkick : 16n} uic
.control
run
meas tran gate_start avg v(xv2i.pgate0) from=0.5n to=1n
wrdata osc_trim.txt v(ph0) v(ph2) v(ph4) v(ph6) v(vring)
.endc
.end
