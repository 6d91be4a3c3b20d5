* crux-quadrant PFD delays against the supply: reference and feedback inputs to the pump drive, supply stepped
.include header.spice
.include cells.spice

.param fref=312.5e6 dsupply=10m tstep=7n lead=60p

* SUPPLIES
* The PFD and pump sit on the rail, stepped from vdd - dsupply to vdd + dsupply at tstep.
* The drivers of ref and fb model circuits outside the path and sit on a quiet supply.
vsupply vdd 0 pwl(0 {vdd-dsupply} {tstep} {vdd-dsupply} {tstep+50p} {vdd+dsupply})
vquiet quiet 0 {vdd}

* REFERENCE AND FEEDBACK EDGES
* fb follows ref by lead, so up rises on ref and dn on fb, each edge from a real driver.
vref refsource 0 pulse({vdd} 0 0.4n 20p 20p {0.5/fref-20p} {1/fref})
rref refsource refin 1k
Nrefp ref refin quiet quiet pmos_rvt nfin=4
Nrefn ref refin 0 0 nmos_rvt nfin=3
vfb fbsource 0 pulse({vdd} 0 {0.4n+lead} 20p 20p {0.5/fref-20p} {1/fref})
rfb fbsource fbin 1k
Nfbp fb fbin quiet quiet pmos_rvt nfin=4
Nfbn fb fbin 0 0 nmos_rvt nfin=3
cwref ref 0 {cwire}
cwfb fb 0 {cwire}
cwrefin refin 0 {cwire}
cwfbin fbin 0 {cwire}

* PFD AND PUMP
itail tail 0 30u
xpfd ref fb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb tail vctrl vdd 0 cp
vctrl vctrl 0 0.35
cwup up 0 {cwire}
cwupb upb 0 {cwire}
cwdn dn 0 {cwire}
cwdnb dnb 0 {cwire}

.options method=trap
.tran 4p {tstep+2.1/fref} uic
.control
run
wrdata reference_supply.txt v(ref) v(fb) v(up) v(dn) v(vdd)
.endc
.end
