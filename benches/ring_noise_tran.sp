* crux-quadrant ring with seeded noise currents: white current sources on the eight nodes, sized from .noise
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param band=0 vcontrol=0.35 sigma=0 step=2p tstop=20n
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* OPERATING POINT
vcontrol vsource 0 {vcontrol}
rcontrol vsource vctrl 1k
ccontrol vctrl 0 200f
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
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

* NOISE CURRENTS
* trnoise cannot be seeded, so each node takes a seeded Gaussian sequence, a new value every step.
ino0 0 ph0 dc 0 trrandom(2 {step} 0 {sigma} 0)
ino1 0 ph1 dc 0 trrandom(2 {step} 0 {sigma} 0)
ino2 0 ph2 dc 0 trrandom(2 {step} 0 {sigma} 0)
ino3 0 ph3 dc 0 trrandom(2 {step} 0 {sigma} 0)
ino4 0 ph4 dc 0 trrandom(2 {step} 0 {sigma} 0)
ino5 0 ph5 dc 0 trrandom(2 {step} 0 {sigma} 0)
ino6 0 ph6 dc 0 trrandom(2 {step} 0 {sigma} 0)
ino7 0 ph7 dc 0 trrandom(2 {step} 0 {sigma} 0)

.ic v(ph0)=0 v(ph4)=0.3 v(vctrl)={vcontrol}
* The I0 gate starts at its operating point, less the few millivolts that the start under uic moves it,
* the same in the noisy and the noiseless run.
.ic v(vdd)={vdd} v(xv2i.pgate0)={pgate0}

.options method=trap seed=20261222
.tran {step} {tstop} uic
.control
run
wrdata ring_noise_tran.txt v(ph0) v(ph4)
rusage time
.endc
.end
