* crux-quadrant output buffer delay against the supply: ring node to the loaded pin at both end trim codes
.include header.spice
.include cells.spice

.param fout=3.75e9 vring=0.35 dsupply=10m tstep=6n

* SUPPLY
vsupply vdd 0 pwl(0 {vdd-dsupply} {tstep} {vdd-dsupply} {tstep+50p} {vdd+dsupply})

* RING NODE
* A sine across the ring's own swing, through the ring node's impedance of about 100 Ohm.
vnode nodesource 0 sin({vring/2} {vring/2} {fout})
rnode nodesource node 100

* BUFFERS AT CODES 0 AND 255
* The trim bits come from logic on the same rail, so the high bits follow it.
xlow node 0 0 0 0 0 0 0 0 pinlow vdd 0 outbuf
xhigh node vdd vdd vdd vdd vdd vdd vdd vdd pinhigh vdd 0 outbuf
clow pinlow 0 25f
chigh pinhigh 0 25f

.ic v(xlow.xrestore.gate)={vdd/2} v(xlow.xrestore.rest)={vdd/2} v(xhigh.xrestore.gate)={vdd/2} v(xhigh.xrestore.rest)={vdd/2}

.options method=trap
.tran 4p {2*tstep+50p} uic
.control
run
wrdata buffer_supply.txt v(node) v(pinlow) v(pinhigh) v(vdd)
.endc
.end
