* crux-quadrant tail supply rejection: 5 mV supply sine at 20 MHz into the running ring
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param band=3 vcontrol=0.35 ripple=5m fripple=20meg settle=6n
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}

* SUPPLY WITH RIPPLE
vsupply vdd 0 sin({vdd} {ripple} {fripple} {settle})
ibias vdd ibias 10u

* CONTROL AND STATIC INPUTS
vcontrol vsource 0 {vcontrol}
rcontrol vsource vctrl 1k
ccontrol vctrl 0 1p
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vhigh th 0 {vdd}
vpreset preset 0 0
vkick kick 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* TAIL, AMMETER AND RING
* The ring is wired as in the oscillator, with a 0 V bench source in the tail's output to read its current.
xv2i vctrl ibias preset kick vtail itail vdd 0 v2i
vmeter vtail vring 0
xring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 0 ring
xcp up upb dn dnb itail vctrl vdd 0 cp
cwvring vring 0 {cwire}
cwvtail vtail 0 {cwire}

* RING LOADS AS IN THE OSCILLATOR, BUFFERS AT THE MIDDLE TRIM CODE
xbuf0 ph0 0 0 0 0 0 0 0 th out0 vdd 0 outbuf
xbuf1 ph1 0 0 0 0 0 0 0 th out1 vdd 0 outbuf
xbuf2 ph2 0 0 0 0 0 0 0 th out2 vdd 0 outbuf
xbuf3 ph3 out3 vdd 0 restore
xbuf4 ph4 0 0 0 0 0 0 0 th out4 vdd 0 outbuf
xbuf5 ph5 out5 vdd 0 restore
xbuf6 ph6 0 0 0 0 0 0 0 th out6 vdd 0 outbuf
xbuf7 ph7 out7 vdd 0 restore
cl0 out0 0 25f
cl2 out2 0 25f
cl4 out4 0 25f
cl6 out6 0 25f

.ic v(ph0)=0 v(ph4)=0.3 v(vctrl)={vcontrol}

.options method=trap
.tran 4p {settle + 1/fripple} uic
.control
run
wrdata tail_rejection.txt i(vmeter) v(vdd) v(out0)
.endc
.end
