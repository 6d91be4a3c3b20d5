* crux-quadrant closed loop in transistors at N = 12
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/oscillator.spice
.include $ROOT/spice/quadrant.spice

.param fref=312.5e6 band=0 vstart=0.35 tstep=150n phasestep=100p tstop=400n
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* REFERENCE
* The reference is a pulse source through 1 kOhm and two inverters, with its phase stepped at tstep.
vrefa refa 0 pulse(0 {vdd} 0.2n 20p 20p {0.5/fref-20p} {1/fref})
vrefb refb 0 pulse(0 {vdd} {0.2n+phasestep} 20p 20p {0.5/fref-20p} {1/fref})
bref refsrc 0 v = time < {tstep} ? v(refa) : v(refb)
rref refsrc refin 1k
Nrp1 refmid refin vdd vdd pmos_rvt nfin=4
Nrn1 refmid refin 0 0 nmos_rvt nfin=3
Nrp2 ref refmid vdd vdd pmos_rvt nfin=4
Nrn2 ref refmid 0 0 nmos_rvt nfin=3
cwref ref 0 {cwire}
cwrefmid refmid 0 {cwire}

* STATIC CONTROLS
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vratio ratio 0 {vdd}
vtrimq tq 0 {vdd}
vtrimlow tl 0 0
vpreset preset 0 0
vkick kick 0 0
vswap swap 0 0

* CORE
xq vdd 0 ref ibias clk_i clk_ib clk_q clk_qb fb band0 band1 band2
+ tl tl tl tl tl tl tl tq tq tq tq tq tq tq tq tl
+ ratio preset kick swap ref cmp_out quadrant

* FABRIC LOADS
cli clk_i 0 25f
clib clk_ib 0 25f
clq clk_q 0 25f
clqb clk_qb 0 25f

.ic v(xq.vctrl)={vstart} v(xq.xlpf.zero)={vstart} v(xq.xosc.ph0)=0 v(xq.xosc.ph4)=0.3

.options method=trap
.tran 5p {tstop} uic
.control
run
wrdata loop.txt v(ref) v(fb) v(xq.vctrl) i(vsupply)
rusage totiter time
.endc
.end
