* crux-quadrant loop path delays: divider clock to fb, and fb to the charge-pump switch drive
.include header.spice
.include cells.spice

.param fout=3.75e9 fref=312.5e6

* SUPPLY
* The supply ramps from zero under uic because the dividers' dynamic nodes leave no operating point to solve.
vsupply vdd 0 pwl(0 0 100p {vdd})

* DIVIDER CLOCK FROM AN INVERTER
vclock source 0 pulse(0 {vdd} 0 15p 15p {0.5/fout-15p} {1/fout})
Nclockp divclk source vdd vdd pmos_rvt nfin=4
Nclockn divclk source 0 0 nmos_rvt nfin=3
cwclk divclk 0 {cwire}

* DIVIDERS
xdiv2 divclk half halfb vdd 0 div2
xdiv56 half vdd fb vdd 0 div56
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

.options method=trap
* One reference cycle after the 3 ns start is read. The next cycle's PFD delay came within 0.11 ps of it at every
* corner, and its divider delay was the same to 0.1 fs.
.tran 2p 7n uic
.control
run
wrdata path_delay.txt v(divclk) v(fb) v(ref) v(up) v(dn)
.endc
.end
