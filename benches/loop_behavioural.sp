* crux-quadrant loop with behavioural PFD, CP, VCO and divider at the loop's design values
.include header.spice

.param fref=312.5e6 nratio=12 icp=32u kvco=3.0e9 vmid=0.35 fcentre=3.75e9 foffset=0
.param rfilter={10k*rscale} cfilter1={6p*cscale} cfilter2={250f*cscale}
.param tstep=100p

* REFERENCE WITH A PHASE STEP
vref refa 0 pulse(0 {vdd} 0.1n 20p 20p {0.5/fref-20p} {1/fref})
vstep refb 0 pulse(0 {vdd} {0.1n+tstep} 20p 20p {0.5/fref-20p} {1/fref})
bsel ref 0 v = time < 50n ? v(refa) : v(refb)

* VCO AND DIVIDER
gvco 0 phase value = {fcentre+foffset} + {kvco}*(v(vctrl)-{vmid})
cphase phase 0 1
rphase phase 0 1e15
bfb fb 0 v = {vdd}*(0.5+0.5*tanh(8*sin(6.283185307*v(phase)/{nratio})))
bout out 0 v = {vdd}*(0.5+0.5*tanh(8*sin(6.283185307*v(phase))))

* PFD
aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low={0.5*vdd-0.01} in_high={0.5*vdd+0.01} rise_delay=1p fall_delay=1p)
aone one pullup
.model pullup d_pullup
azero zero pulldown
.model pulldown d_pulldown
aup one refd zero reset up upn dff
adn one fbd zero reset dn dnn dff
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
aand [up dn] reset and
.model and d_and(rise_delay=40p fall_delay=5p)
aback [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* CHARGE PUMP AND FILTER
gcp 0 vctrl value = {icp}*(v(upa)-v(dna))
rfilt vctrl vfilt {rfilter}
cfilt1 vfilt 0 {cfilter1}
cfilt2 vctrl 0 {cfilter2}
.ic v(vctrl)={vmid} v(vfilt)={vmid} v(phase)=0

.options method=trap
.tran 2p 1.5u uic
.control
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
.end
