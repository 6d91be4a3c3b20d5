* crux-quadrant settled bias of the tail's filtered I0 gate
.include header.spice
.include cells.spice

* The I0 gate does not depend on the control voltage or the ring's voltage, so one operating point serves every
* oscillator bench.
vsupply vdd 0 {vdd}
ibias vdd ibias 10u
vcontrol vctrl 0 0.35
vpreset preset 0 0
vkick kick 0 0
xv2i vctrl ibias preset kick vtail itail vdd 0 v2i
vring vtail 0 0.35
vcopy itail 0 {vdd/2}

.control
op
let pgate0 = v(xv2i.pgate0)
let pgate0d = v(xv2i.pgate0d)
let filter_drop = pgate0d - pgate0
echo "pgate0 = $&pgate0"
echo "pgate0d = $&pgate0d"
echo "filter_drop = $&filter_drop"
.endc
.end
