* crux-quadrant closed loop in transistors at N = 12 or 10
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/oscillator.spice
.include $ROOT/spice/quadrant.spice

.param fref=312.5e6 band=0 vstart=0.35 copy=0 tref0=3n tstep=35n phasestep=25p tstop=260n
.param tprint=5p snapshot=0 ctlkick=0 divide=12
.csparam snapshot={snapshot}
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
* The bias line as the datasheet states it: 10 uA from the chip's generator, with nothing on the line
ibias vdd ibias 10u

* REFERENCE
* The reference is a pulse source through 1 kOhm and two inverters, with its phase stepped at tstep.
* With copy set the source copies fb instead, so the dividers' irregular first edges from power-up
* meet a reference edge and pump nothing. A copying source is left out of the loop run itself,
* where its dependence on fb stopped the ff run on its time step.
vrefa refa 0 pulse(0 {vdd} {tref0} 20p 20p {0.5/fref-20p} {1/fref})
vrefb refb 0 pulse(0 {vdd} {tref0+phasestep} 20p 20p {0.5/fref-20p} {1/fref})
.if (copy == 1)
bref refsrc 0 v = v(fb)
.else
bref refsrc 0 v = time < {tstep} ? v(refa) : v(refb)
.endif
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
vratio ratio 0 {divide == 12 ? vdd : 0}
vtrimq tq 0 {vdd}
vtrimlow tl 0 0
* Q at code 128 and I at its complement, each bit through the 1 kOhm of its register output
rtrimq0 tl trimq0 1k
rtrimq1 tl trimq1 1k
rtrimq2 tl trimq2 1k
rtrimq3 tl trimq3 1k
rtrimq4 tl trimq4 1k
rtrimq5 tl trimq5 1k
rtrimq6 tl trimq6 1k
rtrimq7 tq trimq7 1k
rtrimi0 tq trimi0 1k
rtrimi1 tq trimi1 1k
rtrimi2 tq trimi2 1k
rtrimi3 tq trimi3 1k
rtrimi4 tq trimi4 1k
rtrimi5 tq trimi5 1k
rtrimi6 tq trimi6 1k
rtrimi7 tl trimi7 1k
* Every duty code at 16, its middle, and the comparator on the phase detector
rdutyi0 tl dutyi0 1k
rdutyi1 tl dutyi1 1k
rdutyi2 tl dutyi2 1k
rdutyi3 tl dutyi3 1k
rdutyi4 tq dutyi4 1k
rdutyib0 tl dutyib0 1k
rdutyib1 tl dutyib1 1k
rdutyib2 tl dutyib2 1k
rdutyib3 tl dutyib3 1k
rdutyib4 tq dutyib4 1k
rdutyq0 tl dutyq0 1k
rdutyq1 tl dutyq1 1k
rdutyq2 tl dutyq2 1k
rdutyq3 tl dutyq3 1k
rdutyq4 tq dutyq4 1k
rdutyqb0 tl dutyqb0 1k
rdutyqb1 tl dutyqb1 1k
rdutyqb2 tl dutyqb2 1k
rdutyqb3 tl dutyqb3 1k
rdutyqb4 tq dutyqb4 1k
rsense0 tq sense0 1k
rsense1 tl sense1 1k
rsense2 tl sense2 1k
rsense3 tl sense3 1k
rsense4 tl sense4 1k
* The threshold DAC at code 32, which shifts nothing
rthr0 tl thr0 1k
rthr1 tl thr1 1k
rthr2 tl thr2 1k
rthr3 tl thr3 1k
rthr4 tl thr4 1k
rthr5 tq thr5 1k
vpreset preset 0 0
vkick kick 0 0
vswap swap 0 0

* CORE
xq vdd 0 ref ibias clk_i clk_ib clk_q clk_qb fb band0 band1 band2
+ trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 trimq6 trimq7 trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimi6 trimi7
+ dutyi0 dutyi1 dutyi2 dutyi3 dutyi4 dutyib0 dutyib1 dutyib2 dutyib3 dutyib4
+ dutyq0 dutyq1 dutyq2 dutyq3 dutyq4 dutyqb0 dutyqb1 dutyqb2 dutyqb3 dutyqb4
+ ratio preset kick swap ref cmp_out sense0 sense1 sense2 sense3 sense4 thr0 thr1 thr2 thr3 thr4 thr5 quadrant

* FABRIC LOADS
cli clk_i 0 25f
clib clk_ib 0 25f
clq clk_q 0 25f
clqb clk_qb 0 25f

* START NEAR LOCK
* The filter sits at its lock voltage, vctrl lower by the kick that the start under uic gives it,
* the reference chain and the PFD start idle, and
* state.spice holds the settled bias of the tail and the pump from their own benches at this
* operating point, with either a start for the ring or a running state of the oscillator and
* the dividers taken from an earlier run.
.ic v(xq.vctrl)={vstart-ctlkick} v(xq.xlpf.zero)={vstart} v(refin)=0 v(refmid)={vdd} v(ref)=0
* The blocks' supply nodes behind the core's monitors start at the supply, as vdd itself does.
.ic v(xq.vdd_osc)={vdd} v(xq.vdd_buf)={vdd} v(xq.vdd_pump)={vdd} v(xq.vdd_div)={vdd} v(xq.vdd_cal)={vdd}
.ic v(xq.xpfd.up_arm)={vdd} v(xq.xpfd.up_armb)=0 v(xq.xpfd.up_setb)={vdd} v(xq.xpfd.up_q)=0
+ v(xq.xpfd.up_qb)={vdd} v(xq.xpfd.up_n)={vdd} v(xq.up)=0 v(xq.upb)={vdd}
+ v(xq.xpfd.dn_arm)={vdd} v(xq.xpfd.dn_armb)=0 v(xq.xpfd.dn_setb)={vdd} v(xq.xpfd.dn_q)=0
+ v(xq.xpfd.dn_qb)={vdd} v(xq.xpfd.dn_n)={vdd} v(xq.dn)=0 v(xq.dnb)={vdd} v(xq.xpfd.rstb)={vdd}
.include state.spice

* Every node gets 10 GOhm to ground, at most 74 pA. A retried time step starts the kit's devices from the last
* Newton iterate, not from the last accepted point, so one iterate that runs away ends the run on its time step,
* named at ibias, the first node that no source holds.
.options method=trap rshunt=1e10
.tran {tprint} {tstop} 0 5p uic
.control
* Only the start run needs every node, for its snapshot. The other runs keep the vectors that
* the bench reads, which leaves the solution unchanged.
if snapshot = 0
  save v(ref) v(fb) v(xq.vctrl) i(vsupply) v(xq.divclk) v(xq.up) v(xq.dn) v(xq.xosc.xv2i.pgate0)
  + i(v.xq.vmosc) i(v.xq.vmbuf) i(v.xq.vmpump) i(v.xq.vmdiv) i(v.xq.vmcal) v(clk_i)
end
run
wrdata loop.txt v(ref) v(fb) v(xq.vctrl) i(vsupply) v(xq.divclk) v(xq.up) v(xq.dn) v(xq.xosc.xv2i.pgate0)
+ i(v.xq.vmosc) i(v.xq.vmbuf) i(v.xq.vmpump) i(v.xq.vmdiv) i(v.xq.vmcal) v(clk_i)
if snapshot > 0
  linearize
  set wr_vecnames
  wrdata snapshot.txt all
end
rusage totiter tranpoints accept rejected time
.endc
.end
