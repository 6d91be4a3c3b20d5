pfd and charge pump, static currents, reset pulse, dead zone and pfd delay
.include header.spice
.include cells.spice
.options method=trap rshunt=1e12
.param icp=32u period=3.2n edge=15p vcontrol=0.35
.csparam pump={icp} cycle={period}

Vdd vdd 0 {vdd}

* STATIC CURRENTS
Vctrl vc 0 0.35
Vup_meter vc vc_up 0
Vdn_meter vc vc_dn 0
Xcp_up on off off on tail_up vc_up vdd 0 cp
Xcp_dn off on on off tail_dn vc_dn vdd 0 cp
Von on_src 0 {vdd}
Voff off_src 0 0
Ron on_src on 1k
Roff off_src off 1k
Itail_up tail_up 0 {icp}
Itail_dn tail_dn 0 {icp}

* PFD AND PUMP PAIRS
* The pfd supply ramps from zero, so the operating point sees no latch in the pfd and converges at every corner.
.subckt pair vdd vss params: shift=0 dv=0
Vpfd vpfd vss pwl(0 0 100p {vdd+dv})
Vref ref_src vss pulse(0 {vdd+dv} 1n {edge} {edge} {period/2-edge} {period})
Vfb fb_src vss pulse(0 {vdd+dv} {1n+shift} {edge} {edge} {period/2-edge} {period})
Rref ref_src ref 1k
Rfb fb_src fb 1k
Xpfd ref fb up upb dn dnb vpfd vss pfd
Xcp up upb dn dnb tail vout vdd vss cp
Itail tail vss {icp}
Vhold vout hold 0
Vmid hold vss {vcontrol}
Cref ref vss {cwire}
Cfb fb vss {cwire}
Cup up vss {cwire}
Cupb upb vss {cwire}
Cdn dn vss {cwire}
Cdnb dnb vss {cwire}
Ctail tail vss {cwire}
.ends pair

* phase error sweep, fb later than ref for a positive shift
X0 vdd 0 pair shift=0
Xm2 vdd 0 pair shift=-2p
Xp2 vdd 0 pair shift=2p
Xm5 vdd 0 pair shift=-5p
Xp5 vdd 0 pair shift=5p
Xm10 vdd 0 pair shift=-10p
Xp10 vdd 0 pair shift=10p

* pfd supply 10 mV low and high, inputs swinging to the same supply
Xlow vdd 0 pair shift=0 dv=-10m
Xhigh vdd 0 pair shift=0 dv=10m

* KNOWN ANSWERS
* An ideal 10 ps pulse of icp on the third reference edge and an edge 25 ps after it check the charge window and the delay measure.
Vcheck_edge check_edge 0 pulse(0 {vdd} {1n+2*period+25p} {edge} {edge} {period/2-edge} {period})
Icheck 0 check_q pulse(0 {icp} {1n+3*period} 1p 1p 9p {period})
Vcheck_q check_q 0 0

.control
set wr_singlescale

* DC SWEEP
dc Vctrl 0.2 0.5 0.025
let iup = -i(Vup_meter)
let idn = i(Vdn_meter)
let mismatch = 200 * (iup - idn) / (iup + idn)
let iup_020_ua = iup[0] * 1e6
let iup_035_ua = iup[6] * 1e6
let iup_050_ua = iup[12] * 1e6
let idn_020_ua = idn[0] * 1e6
let idn_035_ua = idn[6] * 1e6
let idn_050_ua = idn[12] * 1e6
let mismatch_020_pct = mismatch[0]
let mismatch_035_pct = mismatch[6]
let mismatch_050_pct = mismatch[12]
let mismatch_worst_pct = vecmax(abs(mismatch))
if abs(v(vc)[6] - 0.35) > 1e-6
  echo "Error: the sweep points moved off 0.2, 0.35 and 0.5 V"
end
echo "iup_020_ua = $&iup_020_ua"
echo "iup_035_ua = $&iup_035_ua"
echo "iup_050_ua = $&iup_050_ua"
echo "idn_020_ua = $&idn_020_ua"
echo "idn_035_ua = $&idn_035_ua"
echo "idn_050_ua = $&idn_050_ua"
echo "mismatch_020_pct = $&mismatch_020_pct"
echo "mismatch_035_pct = $&mismatch_035_pct"
echo "mismatch_050_pct = $&mismatch_050_pct"
echo "mismatch_worst_pct = $&mismatch_worst_pct"

* TRANSIENT
let tstop = 1n + 3.5 * cycle
tran 0.5p $&tstop 0 1p
if time[length(time) - 1] < 0.999 * (1n + 3.5 * cycle)
  echo "Error: the transient stopped short of the end time"
end
let half = v(vdd)[0] / 2
let low_half = v(xlow.vpfd)[length(time) - 1] / 2
let high_half = v(xhigh.vpfd)[length(time) - 1] / 2

* every measure starts from a value it cannot return, so a failed one shows
* Edges count from 0.5 ns, after the PFD supply ramp. The DOWN output, with its strong pull-up, can glitch past
* half supply during the ramp.
let t_reset_up = -1
let t_reset_dn = -1
let t_delay_up = -1
let t_delay_dn = -1
let t_delay_low = -1
let t_delay_high = -1
let t_check = -1
meas tran t_reset_up trig v(x0.up) val=$&half td=0.5n rise=3 targ v(x0.up) val=$&half td=0.5n fall=3
meas tran t_reset_dn trig v(x0.dn) val=$&half td=0.5n rise=3 targ v(x0.dn) val=$&half td=0.5n fall=3
meas tran t_delay_up trig v(x0.ref) val=$&half td=0.5n rise=3 targ v(x0.up) val=$&half td=0.5n rise=3
meas tran t_delay_dn trig v(x0.fb) val=$&half td=0.5n rise=3 targ v(x0.dn) val=$&half td=0.5n rise=3
meas tran t_delay_low trig v(xlow.ref) val=$&low_half td=0.5n rise=3 targ v(xlow.up) val=$&low_half td=0.5n rise=3
meas tran t_delay_high trig v(xhigh.ref) val=$&high_half td=0.5n rise=3 targ v(xhigh.up) val=$&high_half td=0.5n rise=3
meas tran t_check trig v(x0.ref_src) val=$&half td=0.5n rise=3 targ v(check_edge) val=$&half td=0.5n rise=1
let failed = 0
if t_reset_up <= 0 | t_reset_dn <= 0 | t_delay_up <= 0 | t_delay_dn <= 0
  let failed = 1
end
if t_delay_low <= 0 | t_delay_high <= 0 | t_check <= 0
  let failed = 1
end
if failed
  echo "Error: an edge measure found no crossing"
end

* one reference period around the fourth edge
let from = 1n + 2.5 * cycle
let to = from + cycle
meas tran q_check integ i(vcheck_q) from=$&from to=$&to
meas tran q0 integ i(v.x0.vhold) from=$&from to=$&to
meas tran qm2 integ i(v.xm2.vhold) from=$&from to=$&to
meas tran qp2 integ i(v.xp2.vhold) from=$&from to=$&to
meas tran qm5 integ i(v.xm5.vhold) from=$&from to=$&to
meas tran qp5 integ i(v.xp5.vhold) from=$&from to=$&to
meas tran qm10 integ i(v.xm10.vhold) from=$&from to=$&to
meas tran qp10 integ i(v.xp10.vhold) from=$&from to=$&to

* KNOWN ANSWER CHECKS
if abs(t_check - 25p) > 1p
  echo "Error: the delay measure read $&t_check s for a 25 ps edge"
end
let q_known = pump * 10p
if abs(q_check - q_known) > 0.02 * q_known
  echo "Error: the charge window read $&q_check C for $&q_known C"
end

* FIGURES
let reset_up_ps = t_reset_up * 1e12
let reset_dn_ps = t_reset_dn * 1e12
let delay_up_ps = t_delay_up * 1e12
let delay_dn_ps = t_delay_dn * 1e12
let delay_supply_ps_per_mv = (t_delay_high - t_delay_low) * 1e12 / 20
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "delay_up_ps = $&delay_up_ps"
echo "delay_dn_ps = $&delay_dn_ps"
echo "delay_supply_ps_per_mv = $&delay_supply_ps_per_mv"
let charge_0_fc = q0 * 1e15
let charge_m2_fc = qm2 * 1e15
let charge_p2_fc = qp2 * 1e15
let charge_m5_fc = qm5 * 1e15
let charge_p5_fc = qp5 * 1e15
let charge_m10_fc = qm10 * 1e15
let charge_p10_fc = qp10 * 1e15
echo "charge_0_fc = $&charge_0_fc"
echo "charge_m2_fc = $&charge_m2_fc"
echo "charge_p2_fc = $&charge_p2_fc"
echo "charge_m5_fc = $&charge_m5_fc"
echo "charge_p5_fc = $&charge_p5_fc"
echo "charge_m10_fc = $&charge_m10_fc"
echo "charge_p10_fc = $&charge_p10_fc"

* gain as a fraction of icp times the phase error
let gain_2 = (qp2 - qm2) / 4p / pump
let gain_5 = (qp5 - qm5) / 10p / pump
let gain_10 = (qp10 - qm10) / 20p / pump
echo "gain_2ps = $&gain_2"
echo "gain_5ps = $&gain_5"
echo "gain_10ps = $&gain_10"

* The loop settles where the pump's net charge is zero, fb later than ref by this much.
let offset_ps = -q0 / (gain_5 * pump) * 1e12
echo "offset_ps = $&offset_ps"
.endc
.end
