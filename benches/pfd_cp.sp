pfd and charge pump, static currents, reset pulse and dead zone
.include header.spice
.include cells.spice
.options method=trap rshunt=1e12
.param icp=32u period=3.2n edge=15p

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

* PHASE ERROR SWEEP
Vref ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
.subckt pair ref_src vdd vss params: shift=0
Vfb fb_src vss pulse(0 {vdd} {1n+shift} {edge} {edge} {period/2-edge} {period})
Rref ref_src ref 1k
Rfb fb_src fb 1k
Xpfd ref fb up upb dn dnb vdd vss pfd
Xcp up upb dn dnb tail vout vdd vss cp
Itail tail vss {icp}
Vhold vout hold 0
Vmid hold vss 0.35
.ends pair
X0 ref_src vdd 0 pair shift=0
Xm2 ref_src vdd 0 pair shift=-2p
Xp2 ref_src vdd 0 pair shift=2p
Xm5 ref_src vdd 0 pair shift=-5p
Xp5 ref_src vdd 0 pair shift=5p
Xm10 ref_src vdd 0 pair shift=-10p
Xp10 ref_src vdd 0 pair shift=10p

.control
set wr_singlescale
dc Vctrl 0.2 0.5 0.025
let iup = -i(Vup_meter)
let idn = i(Vdn_meter)
let mismatch = 200 * (iup - idn) / (iup + idn)
meas dc iup_020 find iup at=0.2
meas dc iup_035 find iup at=0.35
meas dc iup_050 find iup at=0.5
meas dc idn_020 find idn at=0.2
meas dc idn_035 find idn at=0.35
meas dc idn_050 find idn at=0.5
let worst = vecmax(abs(mismatch))
print mismatch
echo "mismatch_worst_pct = $&worst"
let m020 = mismatch[0]
let m050 = mismatch[length(mismatch) - 1]
echo "mismatch_020_pct = $&m020"
echo "mismatch_050_pct = $&m050"

tran 0.5p 12.2n 0 1p
let half = v(vdd)[0] / 2
meas tran reset_up_ps trig v(x0.up) val=$&half rise=3 targ v(x0.up) val=$&half fall=3
meas tran reset_dn_ps trig v(x0.dn) val=$&half rise=3 targ v(x0.dn) val=$&half fall=3
let reset_up_ps = reset_up_ps * 1e12
let reset_dn_ps = reset_dn_ps * 1e12
echo "reset_up_ps = $&reset_up_ps"
echo "reset_dn_ps = $&reset_dn_ps"
meas tran q0 integ i(v.x0.vhold) from=8.6n to=11.8n
meas tran qm2 integ i(v.xm2.vhold) from=8.6n to=11.8n
meas tran qp2 integ i(v.xp2.vhold) from=8.6n to=11.8n
meas tran qm5 integ i(v.xm5.vhold) from=8.6n to=11.8n
meas tran qp5 integ i(v.xp5.vhold) from=8.6n to=11.8n
meas tran qm10 integ i(v.xm10.vhold) from=8.6n to=11.8n
meas tran qp10 integ i(v.xp10.vhold) from=8.6n to=11.8n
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
let gain_2 = (qp2 - qm2) / 4p / 32u
let gain_5 = (qp5 - qm5) / 10p / 32u
let gain_10 = (qp10 - qm10) / 20p / 32u
echo "gain_2ps = $&gain_2"
echo "gain_5ps = $&gain_5"
echo "gain_10ps = $&gain_10"
.endc
.end
