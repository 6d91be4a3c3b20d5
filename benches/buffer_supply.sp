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
* The trim bits come from register outputs of about 1 kOhm on the same rail, so the high bits follow it.
xlow node low0 low1 low2 low3 low4 low5 low6 low7 0 0 0 0 vdd pinlow vdd 0 outbuf
xhigh node high0 high1 high2 high3 high4 high5 high6 high7 0 0 0 0 vdd pinhigh vdd 0 outbuf
rlow0 low0 0 1k
rlow1 low1 0 1k
rlow2 low2 0 1k
rlow3 low3 0 1k
rlow4 low4 0 1k
rlow5 low5 0 1k
rlow6 low6 0 1k
rlow7 low7 0 1k
rhigh0 high0 vdd 1k
rhigh1 high1 vdd 1k
rhigh2 high2 vdd 1k
rhigh3 high3 vdd 1k
rhigh4 high4 vdd 1k
rhigh5 high5 vdd 1k
rhigh6 high6 vdd 1k
rhigh7 high7 vdd 1k
clow pinlow 0 25f
chigh pinhigh 0 25f

.ic v(xlow.bias)={vdd/2} v(xlow.xrestore.rest)={vdd/2} v(xhigh.bias)={vdd/2} v(xhigh.xrestore.rest)={vdd/2}

.options method=trap
.tran 4p {2*tstep+50p} uic
.control
run
wrdata buffer_supply.txt v(node) v(pinlow) v(pinhigh) v(vdd)
.endc
.end
