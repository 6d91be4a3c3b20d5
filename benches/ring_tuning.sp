* crux-quadrant ring tuning: tail and ring with their restoring-stage loads, band stepped 0 to 7 mid-run
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param vcontrol=0.35 first=3n dwell=1.2n
.param t1={first} t2={first+dwell} t3={first+2*dwell} t4={first+3*dwell} t5={first+4*dwell} t6={first+5*dwell} t7={first+6*dwell}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* CONTROL VOLTAGE
* A stiff bench source through 1 kOhm stands in for the loop filter's output.
vcontrol vsource 0 {vcontrol}
rcontrol vsource vctrl 1k
ccontrol vctrl 0 200f

* BAND CODE
* The code counts up by one at each plateau edge, with 20 ps ramps. The first plateau is longer
* because the bias settles from power-up there.
vband0 band0 0 pwl(0 0 {t1} 0 {t1+20p} {vdd} {t2} {vdd} {t2+20p} 0 {t3} 0 {t3+20p} {vdd} {t4} {vdd} {t4+20p} 0 {t5} 0 {t5+20p} {vdd} {t6} {vdd} {t6+20p} 0 {t7} 0 {t7+20p} {vdd})
vband1 band1 0 pwl(0 0 {t2} 0 {t2+20p} {vdd} {t4} {vdd} {t4+20p} 0 {t6} 0 {t6+20p} {vdd})
vband2 band2 0 pwl(0 0 {t4} 0 {t4+20p} {vdd})
vpreset preset 0 0
vkick kick 0 0

* TAIL AND RING
* The pump's input sits near mid-supply, so a bench source there takes the tail copy.
xv2i vctrl ibias preset kick vring itail vdd 0 v2i
vcopy itail 0 {vdd/2}
xring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
cwvring vring 0 {cwire}

* RING LOADS
* Every ring node drives one restoring stage and nothing else, in the oscillator as here.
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

.ic v(ph0)=0 v(ph4)=0.3 v(vctrl)={vcontrol}
* The I0 gate settles through its filter in microseconds, so it starts near its operating point. The start
* under uic moves it by several millivolts, which a 1 ns run (tkick) measures and gate0 allows for.
.ic v(vdd)={vdd} v(xv2i.pgate0)={gate0}

.options method=trap
.param tkick=0
.tran 4p {tkick > 0 ? tkick : first+7*dwell} uic
.control
run
meas tran gate_start avg v(xv2i.pgate0) from=0.5n to=1n
wrdata ring_tuning.txt v(ph0) v(ph4) v(vring)
.endc
.end
