* crux-quadrant pump current at the operating point: one pump sourcing, one sinking, tail copies from their own V2I
.include header.spice
.include cells.spice

.param vcontrol=0.35 vringbias=0.35

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
ibiasu vdd ibiasu 10u
ibiasd vdd ibiasd 10u
ibiasi vdd ibiasi 10u
vpreset preset 0 0
vkick kick 0 0

* PUMP SOURCING
* Each V2I drives a held ring node at the running ring's voltage, and its pump's output
* is held at the control voltage by a bench source that reads the current.
xv2iu vcontrol_u ibiasu preset kick vringu itailu vdd 0 v2i
vringu vringu 0 {vringbias}
vcu vcontrol_u 0 {vcontrol}
xcpu vdd 0 0 vdd itailu vpumpu vdd 0 cp
vpumpu vpumpu 0 {vcontrol}

* PUMP SINKING
xv2id vcontrol_d ibiasd preset kick vringd itaild vdd 0 v2i
vringd vringd 0 {vringbias}
vcd vcontrol_d 0 {vcontrol}
xcpd 0 vdd vdd 0 itaild vpumpd vdd 0 cp
vpumpd vpumpd 0 {vcontrol}

* PUMP IDLE
* Its node voltages give the loop bench the settled bias to start from.
xv2ii vcontrol_i ibiasi preset kick vringi itaili vdd 0 v2i
vringi vringi 0 {vringbias}
vci vcontrol_i 0 {vcontrol}
xcpi 0 vdd 0 vdd itaili vpumpi vdd 0 cp
vpumpi vpumpi 0 {vcontrol}

.control
op
let pump_up = i(vpumpu)
let pump_down = i(vpumpd)
print pump_up pump_down
print all
.endc
.end
