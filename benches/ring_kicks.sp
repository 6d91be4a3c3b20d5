* crux-quadrant ring impulse sensitivity: charge kicks on ph0 of the running ring with its tail and loads, two operating points
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param banda=0 vcontrola=0.35 bandb=7 vcontrolb=0.35 tswitch=20n tstop=40n
.param qkick=0.5f kicka=4n spacinga=1n counta=16 kickb=24n spacingb=1n countb=16
.param a0={banda - 2*floor(banda/2)} a1={floor(banda/2) - 2*floor(banda/4)} a2={floor(banda/4)}
.param c0={bandb - 2*floor(bandb/2)} c1={floor(bandb/2) - 2*floor(bandb/4)} c2={floor(bandb/4)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* OPERATING POINTS
vcontrol vsource 0 pwl(0 {vcontrola} {tswitch} {vcontrola} {tswitch+100p} {vcontrolb})
rcontrol vsource vctrl 1k
ccontrol vctrl 0 200f
vband0 band0 0 pwl(0 {a0*vdd} {tswitch} {a0*vdd} {tswitch+20p} {c0*vdd})
vband1 band1 0 pwl(0 {a1*vdd} {tswitch} {a1*vdd} {tswitch+20p} {c1*vdd})
vband2 band2 0 pwl(0 {a2*vdd} {tswitch} {a2*vdd} {tswitch+20p} {c2*vdd})
vpreset preset 0 0
vkick kick 0 0

* TAIL AND RING
xv2i vctrl ibias preset kick vring itail vdd 0 v2i
vcopy itail 0 {vdd/2}
xring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
cwvring vring 0 {cwire}

* RING LOADS
xr0 ph0 g0 s0 vdd 0 restore
xr1 ph1 g1 s1 vdd 0 restore
xr2 ph2 g2 s2 vdd 0 restore
xr3 ph3 g3 s3 vdd 0 restore
xr4 ph4 g4 s4 vdd 0 restore
xr5 ph5 g5 s5 vdd 0 restore
xr6 ph6 g6 s6 vdd 0 restore
xr7 ph7 g7 s7 vdd 0 restore
cws0 s0 0 {cwire}
cws1 s1 0 {cwire}
cws2 s2 0 {cwire}
cws3 s3 0 {cwire}
cws4 s4 0 {cwire}
cws5 s5 0 {cwire}
cws6 s6 0 {cwire}
cws7 s7 0 {cwire}

* KICKS
* Each kick is qkick in a 2 ps, 6 ps, 2 ps pulse. The spacing is a whole number of periods and a
* fraction, so successive kicks land at spread phases of the cycle.
ikicka 0 ph0 pulse(0 {qkick/8p} {kicka} 2p 2p 6p {spacinga} {counta})
ikickb 0 ph0 pulse(0 {qkick/8p} {kickb} 2p 2p 6p {spacingb} {countb})

.ic v(ph0)=0 v(ph4)=0.3 v(vctrl)={vcontrola}
* The I0 gate settles through its filter in microseconds, so it starts near its operating point. The start
* under uic moves it by several millivolts, which a 1 ns run (tkick) measures and gate0 allows for.
.ic v(vdd)={vdd} v(xv2i.pgate0)={gate0}

.options method=trap
.param tkick=0
.tran 4p {tkick > 0 ? tkick : tstop} uic
.control
run
meas tran gate_start avg v(xv2i.pgate0) from=0.5n to=1n
wrdata ring_kicks.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(vring)
rusage time
.endc
.end
