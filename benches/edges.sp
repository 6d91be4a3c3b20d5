* crux-quadrant edge chains: I buffer, divider buffer, dividers and PFD at 3.75 GHz, every node written over one reference cycle
.include header.spice
.include cells.spice

.param fref=312.5e6 tstop=8n tstart=4.5n

* SUPPLY
* The supply ramps from zero under uic because the dividers' dynamic nodes leave no operating point to solve.
vsupply vdd 0 pwl(0 0 100p {vdd})

* RING NODE AND TRIM BITS
* drive.spice holds the recorded ring node as a sum of its harmonics and the trim bits at code 128.
.include drive.spice
rph0 src0 ph0 100

* I BUFFER AND DIVIDER BUFFER
xbufi ph0 ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7 0 0 0 0 vdd clk_i vdd 0 outbuf
* The divider buffer at trim code 128 and duty code 16, as the oscillator holds it
xbufdiv ph0 0 0 0 0 0 0 0 vdd 0 0 0 0 vdd divclk vdd 0 outbuf
cli clk_i 0 25f

* DIVIDERS
xdiv2 divclk half halfb vdd 0 div2
xdiv56 half vdd fb vdd 0 div56
cwdivclk divclk 0 {cwire}
cdivclk divclk 0 {6f*cscale}
cwhalf half 0 {cwire}
cwhalfb halfb 0 {cwire}
cwfb fb 0 {cwire}

* REFERENCE
vref refsource 0 pulse(0 {vdd} 0 20p 20p {0.5/fref-20p} {1/fref})
rref refsource refin 1k
Nrefp ref refin vdd vdd pmos_rvt nfin=4
Nrefn ref refin 0 0 nmos_rvt nfin=3
cwref ref 0 {cwire}

* PFD AND PUMP
itail tail 0 30u
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb tail vctrl vdd 0 cp
vctrl vctrl 0 0.35
cwup up 0 {cwire}
cwupb upb 0 {cwire}
cwdn dn 0 {cwire}
cwdnb dnb 0 {cwire}

.ic v(xbufi.bias)={vdd/2} v(xbufi.xrestore.rest)={vdd/2} v(xbufdiv.bias)={vdd/2} v(xbufdiv.xrestore.rest)={vdd/2}

.options method=trap
.tran 2p {tstop} {tstart} uic
.control
run
linearize
set wr_vecnames
wrdata edges.txt all
rusage time
.endc
.end
