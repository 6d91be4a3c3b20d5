* crux-quadrant ring device noise: every ring node held at one point of the cycle, noise current into ph0
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param band=0
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}

* SUPPLY AND STATIC INPUTS
vsupply vdd 0 {vdd}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vkick kick 0 0

* RING AND ITS LOADS
* held.spice holds vring and the eight phases at each bias point, and runs the noise analyses.
xring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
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

.options klu=0
.include held.spice
.end
