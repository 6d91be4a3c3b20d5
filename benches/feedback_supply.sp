* crux-quadrant feedback path delay against the supply: ring node through the divider buffer, div2 and div56 to fb
.include header.spice
.include cells.spice

.param fout=3.75e9 vring=0.35 dsupply=10m tstep=10n

* SUPPLY
* The rail ramps up under uic, because the dividers' dynamic nodes leave no operating point,
* and steps from vdd - dsupply to vdd + dsupply at tstep.
vsupply vdd 0 pwl(0 0 100p {vdd-dsupply} {tstep} {vdd-dsupply} {tstep+50p} {vdd+dsupply})

* RING NODE
* A sine across the ring's own swing, through the ring node's impedance of about 100 Ohm.
* The ring runs from its tail, not from the rail, so the node does not follow the supply.
vnode nodesource 0 sin({vring/2} {vring/2} {fout})
rnode nodesource ph1 100

* DIVIDER BUFFER, DIVIDERS AND THE PFD INPUT
* The divider buffer at trim code 128 and duty code 16, as the oscillator holds it
xbufdiv ph1 0 0 0 0 0 0 0 vdd 0 0 0 0 vdd divclk vdd 0 outbuf
xdiv2 divclk half halfb vdd 0 div2
xdiv56 half vdd fb vdd 0 div56
xpfd 0 fb up upb dn dnb vdd 0 pfd
cwclk divclk 0 {cwire}
cdivclk divclk 0 {6f*cscale}
cwhalf half 0 {cwire}
cwhalfb halfb 0 {cwire}
cwfb fb 0 {cwire}

.ic v(xbufdiv.bias)={vdd/2} v(xbufdiv.xrestore.rest)={vdd/2}

.options method=trap
.tran 4p {tstep+6.5n} uic
.control
run
wrdata feedback_supply.txt v(ph1) v(divclk) v(fb) v(vdd)
.endc
.end
