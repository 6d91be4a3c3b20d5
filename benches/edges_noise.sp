* crux-quadrant edge noise: the edge chains with every node held at one switching point, noise current into the switching node
.include header.spice
.include cells.spice

* SUPPLY AND PUMP TAIL
vsupply vdd 0 {vdd}
itail tail 0 30u

* EDGE CHAINS
* held.spice holds every other node at each switching point, and runs the noise analyses.
xbufi ph0 ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 0 0 0 0 vdd clk_i vdd 0 outbuf
* The divider buffer at trim code 128 and duty code 16, as the oscillator holds it
xbufdiv ph0 0 0 0 0 0 0 0 vdd 0 0 0 0 vdd divclk vdd 0 outbuf
cli clk_i 0 25f
xdiv2 divclk half halfb vdd 0 div2
cdivclk divclk 0 {6f*cscale}
xdiv56 half vdd fb vdd 0 div56
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb tail vctrl vdd 0 cp

.options klu=0
.include held.spice
.end
