* crux-quadrant tail supply rejection: 5 mV supply sine at 20 MHz into the running ring
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param band=0 vcontrol=0.35 ripple=5m fripple=20meg settle=3n periods=1
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}

* SUPPLY WITH RIPPLE
vsupply vdd 0 sin({vdd} {ripple} {fripple} {settle})
ibias vdd ibias 10u

* CONTROL AND STATIC INPUTS
vcontrol vsource 0 {vcontrol}
rcontrol vsource vctrl 1k
ccontrol vctrl 0 200f
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
* Preset is held for the first 2 ns, as the sequencer holds it while the bias settles. Its filter bypass
* settles the I0 gate, which the simulator's start under uic moves by about 10 mV.
vpreset preset 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
vkick kick 0 0

* TAIL, AMMETER AND RING
* A 0 V bench source in the tail's output reads the current into the ring.
xv2i vctrl ibias preset kick vtail itail vdd 0 v2i
vcopy itail 0 {vdd/2}
vmeter vtail vring 0
xring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
cwvring vring 0 {cwire}
cwvtail vtail 0 {cwire}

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

.ic v(ph0)=0 v(ph4)=0.3 v(vctrl)={vcontrol}
* The I0 gate settles through its filter in microseconds, so it starts near its operating point. The start
* under uic moves it by several millivolts, which a 1 ns run (tkick) measures and gate0 allows for.
.ic v(vdd)={vdd} v(xv2i.pgate0)={gate0}

.options method=trap
.param tkick=0
.tran 4p {tkick > 0 ? tkick : settle + periods/fripple} uic
.control
run
meas tran gate_start avg v(xv2i.pgate0) from=0.5n to=1n
wrdata tail_rejection.txt i(vmeter) v(vdd) v(ph0) v(ph4)
.endc
.end
