* crux-quadrant ring start-up from a supply ramp or from the common-mode latched state, no kick
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param band=0 vcontrol=0.35 latched=0 ramp=1n tstop=5n
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}

* SUPPLY AND BIAS
vsupply vdd 0 pwl(0 {latched*vdd} {ramp} {vdd})
ibias vdd ibias 10u

* CONTROL VOLTAGE
vcontrol vsource 0 {vcontrol}
rcontrol vsource vctrl 1k
ccontrol vctrl 0 200f

* STATIC CONTROLS
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
* The sequencer holds preset high from reset until the loop closes, so the I0 gate filter is bypassed in both starts.
vpreset preset 0 pwl(0 {latched*vdd} {ramp} {vdd})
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

* The latched start holds every stage's two outputs equal, the state that the cross-coupled pair must leave.
.ic v(ph0)={latched*0.2} v(ph4)={latched*0.2} v(ph1)={latched*0.2} v(ph5)={latched*0.2}
+ v(ph2)={latched*0.2} v(ph6)={latched*0.2} v(ph3)={latched*0.2} v(ph7)={latched*0.2}
+ v(vring)={latched*0.35} v(vctrl)={vcontrol}
+ v(xv2i.pgate0)={latched*pgate0} v(xv2i.pgate0d)={latched*pgate0} v(vdd)={latched*vdd}

.options method=trap
.tran 4p {tstop} uic
.control
run
wrdata ring_startup.txt v(s0) v(vctrl)
.endc
.end
