* crux-quadrant mismatch: one comparator decision with one seed's threshold offsets, at a differential input and swap state
.include header.spice
.include seed_cells.spice

.param vd=0 swap=0 edge=15p refperiod=3.2n tstop=5.7n

vsup vdd 0 {vdd}

* INPUTS
* The source matches the detector's two RC sections, and every node starts at its settled value.
vcp sp 0 {vdd/2+vd/2}
vcn sn 0 {vdd/2-vd/2}
rp1 sp mp {20k*rscale}
cp1 mp 0 {100f*cscale}
rp2 mp inp {30k*rscale}
cp2 inp 0 {60f*cscale}
rn1 sn mn {20k*rscale}
cn1 mn 0 {100f*cscale}
rn2 mn inn {30k*rscale}
cn2 inn 0 {60f*cscale}

* CLOCK AND SWAP
* Rising edges at 0.8 and 4.0 ns. The second decision is read, after the first has kicked the inputs.
vref cref 0 pulse(0 {vdd} {refperiod/4} {edge} {edge} {refperiod/2-edge} {refperiod})
rref cref clk 1k
vsw csw 0 {vdd*swap}
rsw csw sw 1k

* The phase detector's channel of the comparator's input selector
xch inp inn vdd cinp cinn vdd 0 mux_channel
cwinp cinp 0 {cwire}
cwinn cinn 0 {cwire}
xcomp cinp cinn sw clk out vdd 0 comp
xload out load vdd 0 flop_input

* A logic gate input stands in for the flip-flop that samples the comparator.
.subckt flop_input a y vdd vss
N1 y a vss vss nmos_rvt nfin=2 asej={2*8.1e-16} adej={2*8.1e-16} psej={2*(2*27e-9+30e-9)} pdej={2*(2*27e-9+30e-9)}
N2 y a vdd vdd pmos_rvt nfin=2 asej={2*8.1e-16} adej={2*8.1e-16} psej={2*(2*27e-9+30e-9)} pdej={2*(2*27e-9+30e-9)}
c1 y vss 0.5f
.ends

.ic v(mp)={vdd/2+vd/2} v(inp)={vdd/2+vd/2} v(mn)={vdd/2-vd/2} v(inn)={vdd/2-vd/2}
+ v(cinp)={vdd/2+vd/2} v(cinn)={vdd/2-vd/2}
+ v(xcomp.q)=0 v(xcomp.qb)={vdd}

.options method=trap
* A 5 ps step puts the trip within 0.13 mV of a 1 ps run, at a quarter of its time.
.tran 5p {tstop} uic
.control
run
meas tran decision find v(out) at=5.6n
.endc
.end
