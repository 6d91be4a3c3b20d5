* crux-quadrant oscillator tuning: one band, control voltage in three plateaus
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice
.include $ROOT/spice/oscillator.spice

.param band=0 vlow=0.20 vmid=0.35 vhigh=0.50 plateau=5n code=128 tpump=1
.param b0={band - 2*floor(band/2)} b1={floor(band/2) - 2*floor(band/4)} b2={floor(band/4)}

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibias vdd ibias 10u

* CONTROL VOLTAGE
* A stiff bench source through 1 kOhm stands in for the loop filter's output.
vcontrol vsource 0 pwl(0 {vlow} {plateau} {vlow} {plateau+0.1n} {vmid} {2*plateau} {vmid} {2*plateau+0.1n} {vhigh} {3*plateau} {vhigh})
rcontrol vsource vctrl 1k
ccontrol vctrl 0 200f

* STATIC CONTROLS
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
vtrimq0 tq0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vtrimq1 tq1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrimq2 tq2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrimq3 tq3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrimq4 tq4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtrimq5 tq5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vtrimq6 tq6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
vtrimq7 tq7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
vtrimi0 ti0 0 {vdd*(1 - floor(code/1) + 2*floor(code/2))}
vtrimi1 ti1 0 {vdd*(1 - floor(code/2) + 2*floor(code/4))}
vtrimi2 ti2 0 {vdd*(1 - floor(code/4) + 2*floor(code/8))}
vtrimi3 ti3 0 {vdd*(1 - floor(code/8) + 2*floor(code/16))}
vtrimi4 ti4 0 {vdd*(1 - floor(code/16) + 2*floor(code/32))}
vtrimi5 ti5 0 {vdd*(1 - floor(code/32) + 2*floor(code/64))}
vtrimi6 ti6 0 {vdd*(1 - floor(code/64) + 2*floor(code/128))}
vtrimi7 ti7 0 {vdd*(1 - floor(code/128) + 2*floor(code/256))}
vpreset preset 0 0
vkick kick 0 0
* The pump sources up for 5 ns from tpump, then sinks for 5 ns from tpump + 6 ns.
vup up 0 pwl(0 0 {tpump} 0 {tpump+20p} {vdd} {tpump+5n} {vdd} {tpump+5.02n} 0)
vupb upb 0 pwl(0 {vdd} {tpump} {vdd} {tpump+20p} 0 {tpump+5n} 0 {tpump+5.02n} {vdd})
vdn dn 0 pwl(0 0 {tpump+6n} 0 {tpump+6.02n} {vdd} {tpump+11n} {vdd} {tpump+11.02n} 0)
vdnb dnb 0 pwl(0 {vdd} {tpump+6n} {vdd} {tpump+6.02n} 0 {tpump+11n} 0 {tpump+11.02n} {vdd})

* OSCILLATOR AND ITS NEXT STAGES
xosc vdd 0 vctrl ibias preset kick band0 band1 band2
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7
+ ti0 ti1 ti2 ti3 ti4 ti5 ti6 ti7
+ clk_i clk_ib clk_q clk_qb divclk itail oscillator
xcp up upb dn dnb itail vctrl vdd 0 cp
xdiv2 divclk half halfb vdd 0 div2
cli clk_i 0 25f
clib clk_ib 0 25f
clq clk_q 0 25f
clqb clk_qb 0 25f
cwhalf half 0 {cwire}
cwhalfb halfb 0 {cwire}

.ic v(xosc.ph0)=0 v(xosc.ph4)=0.3 v(vctrl)={vlow}

.options method=trap
.tran 4p {3*plateau} uic
.control
run
wrdata osc_tuning.txt v(clk_i) v(clk_q) v(clk_ib) v(clk_qb) v(xosc.vring) i(vsupply) i(vcontrol)
.endc
.end
