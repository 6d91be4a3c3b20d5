* crux-quadrant tail current noise, referred to the control voltage
.include header.spice
.include cells.spice

.param vcontrol=0.35 vringbias=0.35

* SUPPLY, BIAS AND CONTROL
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vcontrol vctrl 0 dc {vcontrol} ac 1
vpreset preset 0 0
vkick kick 0 0

* TAIL INTO A HELD RING NODE
* The running ring's node impedance (about 100 Ohm) is far below the tail's, so the ring takes the
* whole noise current. A held node and a current-sensing source stand in for it here.
xv2i vctrl ibias preset kick vtail itail vdd 0 v2i
vmeter vtail vringhold 0
vring vringhold 0 {vringbias}
hsense sense 0 vmeter 1
xcp 0 vdd 0 vdd itail vcp vdd 0 cp
vcp vcp 0 {vcontrol}
cwvtail vtail 0 {cwire}

.options klu=0
.control
op
print i(vmeter)
noise v(sense) vcontrol dec 20 1k 1g
setplot noise1
wrdata tail_noise.txt inoise_spectrum onoise_spectrum
.endc
.end
