* crux-quadrant tail supply rejection against frequency, and the tail's Gm at the operating point
.include header.spice
.include cells.spice

.param vcontrol=0.35 vringbias=0.35

* SUPPLY, BIAS AND CONTROL
vsupply vdd 0 dc {vdd} ac 1
ibias vdd ibias 10u
vcontrol vctrl 0 {vcontrol}
vpreset preset 0 0
vkick kick 0 0

* TAIL INTO A HELD RING NODE
* The running ring's node impedance is far below the tail's output impedance, so a held node
* at the ring's mean voltage takes the same current. The drain capacitance of the tail's
* cascode couples the supply to this node, and that current reaches the ring too.
xv2i vctrl ibias preset kick vtail itail vdd 0 v2i
vmeter vtail vringhold 0
vring vringhold 0 {vringbias}
xcp 0 vdd 0 vdd itail vcp vdd 0 cp
vcp vcp 0 {vcontrol}
cwvtail vtail 0 {cwire}

.control
op
let tail_current = i(vmeter)
print tail_current
ac dec 20 0.5meg 400meg
wrdata tail_ac.txt real(i(vmeter)) imag(i(vmeter))

* Gm from the control voltage at a low frequency, with the supply quiet
alter vsupply ac=0
alter vcontrol ac=1
ac lin 1 1k 1k
let tail_gm = real(i(vmeter))
print tail_gm
.endc
.end
