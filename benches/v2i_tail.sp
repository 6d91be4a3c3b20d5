v2i and ring tail, tuning, headroom, supply rejection and preset
.include header.spice
.include cells.spice
.options method=gear reltol=1e-5 rshunt=1e12
.param ring_load=400

Vdd vdd 0 dc {vdd} ac 1 sin({vdd} 1m 20meg 300n 0)

* TUNING AND REJECTION INTO THE STAND-IN RING
Vctrl vc 0 0.35
Ibias_a vdd ibias_a 10u
* Preset is pulsed early in the transient so the I0 gate's filter bypass settles it from the start under uic.
* It reads 0 V in the sweeps and the .ac, where the filter must be in.
Vpreset_a preset_a 0 pwl(0 0 1n 0 1.1n {vdd} 100n {vdd} 100.1n 0)
Xa vc ibias_a preset_a 0 vring_a copy_a vdd 0 v2i
Vring_a vring_a load_a 0
Rload_a load_a 0 {ring_load}
Cload_a load_a 0 50f
Vcopy_a copy_a copy_cp_a 0
Xcp_a 0 vdd 0 vdd copy_cp_a vc_cp_a vdd 0 cp
Vcp_a vc_cp_a 0 0.35

* HEADROOM
Vctrl_b vc_b 0 0.5
Ibias_b vdd ibias_b 10u
Xb vc_b ibias_b 0 0 vring_b copy_b vdd 0 v2i
Vforce vring_b 0 0.2
Xcp_b 0 vdd 0 vdd copy_b vc_cp_b vdd 0 cp
Vcp_b vc_cp_b 0 0.35

* PRESET INTO THE LOOP FILTER
Ibias_c vdd ibias_c 10u
Vpreset_c preset_src 0 pulse(0 {vdd} 20n 20p 20p 1u 2u)
Rpreset_c preset_src preset_c 1k
Vkick_c kick_src 0 pulse(0 {vdd} 960n 20p 20p 30n 2u)
Rkick_c kick_src kick_c 1k
Xc vc_c ibias_c preset_c kick_c vring_c copy_c vdd 0 v2i
Vring_c vring_c load_c 0
Rload_c load_c 0 {ring_load}
Xcp_c 0 vdd 0 vdd copy_c vc_c vdd 0 cp
Xlpf_c vc_c 0 lpf
* The filter's DC return goes to mid-supply through 1 MOhm, so the sweeps and the .ac find this part at a
* working pump bias. At -40 C the pump's output leaks only tens of pA: through 1 GOhm to ground it sat near
* 0 V, where the pump's amplifiers are cut off, and through 1 GOhm to mid-supply the solver still found no
* operating point at ff. 1 MOhm moves the preset level by under 0.1 mV against the preset's 0.3 kOhm.
Rleak_c vc_c mid_c 1meg
Vmid_c mid_c 0 {vdd/2}
.nodeset v(vc_c)={vdd/2}
.include $ROOT/spice/lpf.spice
.ic v(vc_c)=0 v(xlpf_c.zero)=0

* The bias diodes start near their operating point, so the transient gets past the preset edge (1 ns) at ff
* with slow passives. The trapezoidal rule still stopped on its time step at ibias_a at that edge or one at 2 ns
* at some corners, depending on the step sequence, so the transient uses gear, which reads the same rejection.
.nodeset v(ibias_a)=0.4 v(ibias_b)=0.4 v(ibias_c)=0.4

.control
* Each sweep starts at its nominal point and runs outwards from there. Started at either end, the solver finds
* no operating point at -40 C.
dc Vctrl 0.35 0.2 -0.01
let itail = i(Vring_a)
let icopy = -i(Vcopy_a)
meas dc tail_020_ua find itail at=0.2
meas dc tail_035_ua find itail at=0.35
meas dc copy_035 find icopy at=0.35
set low_text = "$&tail_020_ua"
set nominal_text = "$&tail_035_ua"
set copy_text = "$&copy_035"
dc Vctrl 0.35 0.5 0.01
let itail = i(Vring_a)
meas dc tail_050_ua find itail at=0.5
let tail_020_ua = $low_text
let tail_035_ua = $nominal_text
let copy_035 = $copy_text
let gm_a_per_v = (tail_050_ua - tail_020_ua) / 0.3
let gm_over_i = gm_a_per_v / tail_035_ua
let swing_pct = 100 * (tail_050_ua - tail_020_ua) / (2 * tail_035_ua)
let copy_ratio = tail_035_ua / copy_035
let copy_035_ua = copy_035 * 1e6
let tail_020 = tail_020_ua * 1e6
let tail_035 = tail_035_ua * 1e6
let tail_050 = tail_050_ua * 1e6
echo "tail_020_ua = $&tail_020"
echo "tail_035_ua = $&tail_035"
echo "tail_050_ua = $&tail_050"
echo "gm_a_per_v = $&gm_a_per_v"
echo "gm_over_i_per_v = $&gm_over_i"
echo "tail_swing_pct = $&swing_pct"
echo "copy_035_ua = $&copy_035_ua"
echo "copy_ratio = $&copy_ratio"

dc Vforce 0.2 0.1 -0.002
let iforce = i(Vforce)
meas dc saturated find iforce at=0.15
set saturated_text = "$&saturated"
dc Vforce 0.2 0.65 0.002
let iforce = i(Vforce)
let keep = 0.9 * $saturated_text
meas dc headroom_v when iforce=$&keep fall=1
echo "headroom_v = $&headroom_v"

alter Vctrl dc=0.35
op
let vsupply = v(vdd)
let i0 = i(Vring_a)
set i0_text = "$&i0"
set vsupply_text = "$&vsupply"
ac lin 1 20meg 20meg
let di = abs(i(Vring_a))
let rejection_ac = 20 * log10($i0_text / ($vsupply_text * di))
echo "rejection_ac_db = $&rejection_ac"

tran 0.2n 1000n 0 0.2n uic
meas tran preset_v find v(vc_c) at=950n
let near = preset_v - 0.005
meas tran preset_settle when v(vc_c)=$&near rise=1
let preset_settle_ns = (preset_settle - 20n) * 1e9
echo "preset_v = $&preset_v"
echo "preset_settle_ns = $&preset_settle_ns"
let phase = 2 * pi * 20e6 * (time - 300n)
let in_phase = i(Vring_a) * sin(phase)
let quadrature = i(Vring_a) * cos(phase)
meas tran ring_s integ in_phase from=600n to=900n
meas tran ring_c integ quadrature from=600n to=900n
meas tran itran_avg avg i(Vring_a) from=600n to=900n
let amplitude = 2 / 300n * sqrt(ring_s^2 + ring_c^2)
let rejection_tran = 20 * log10((1m / $vsupply_text) / (amplitude / itran_avg))
echo "rejection_tran_db = $&rejection_tran"
meas tran kick_run avg i(Vring_c) from=900n to=950n
meas tran kick_on avg i(Vring_c) from=975n to=985n
let kick_ratio = kick_on / kick_run
echo "kick_ratio = $&kick_ratio"
.endc
.end
