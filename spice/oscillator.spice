* Oscillator with its real loads: tail, ring, output and divider buffers, dummy loads

.subckt oscillator vdd vddbuf vss vctrl ibias preset kick band0 band1 band2
+ trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 trimq6 trimq7
+ trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimi6 trimi7
+ dutyi0 dutyi1 dutyi2 dutyi3 dutyi4 dutyib0 dutyib1 dutyib2 dutyib3 dutyib4
+ dutyq0 dutyq1 dutyq2 dutyq3 dutyq4 dutyqb0 dutyqb1 dutyqb2 dutyqb3 dutyqb4
+ clk_i clk_ib clk_q clk_qb divclk itail

* TAIL AND RING
xv2i vctrl ibias preset kick vring itail vdd vss v2i
xring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss ring

* OUTPUT BUFFERS
* The I pair takes the complement of the Q code, so the sum of the trim loads stays constant.
xbufi ph0 trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimi6 trimi7 dutyi0 dutyi1 dutyi2 dutyi3 dutyi4 clk_i vddbuf vss outbuf
xbufib ph4 trimi0 trimi1 trimi2 trimi3 trimi4 trimi5 trimi6 trimi7 dutyib0 dutyib1 dutyib2 dutyib3 dutyib4 clk_ib vddbuf vss outbuf
xbufq ph2 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 trimq6 trimq7 dutyq0 dutyq1 dutyq2 dutyq3 dutyq4 clk_q vddbuf vss outbuf
xbufqb ph6 trimq0 trimq1 trimq2 trimq3 trimq4 trimq5 trimq6 trimq7 dutyqb0 dutyqb1 dutyqb2 dutyqb3 dutyqb4 clk_qb vddbuf vss outbuf

* DIVIDER BUFFER AND DUMMY LOADS
* The divider buffer sits at the middle trim and duty codes, where the I and Q buffers sit on average.
* The other phases carry a restoring stage alone, the same load that every buffer puts on its ring node, and each
* ends in the gates that a buffer's restoring stage drives, its 13-fin first inverter.
xbufdiv ph1 vss vss vss vss vss vss vss vddbuf vss vss vss vss vddbuf divclk vddbuf vss outbuf
xdummy3 ph3 gate3 spare3 vddbuf vss restore
xdummy5 ph5 gate5 spare5 vddbuf vss restore
xdummy7 ph7 gate7 spare7 vddbuf vss restore
* Left with its own drains alone, a dummy's last stage switched rail to rail inside one 5 ps step of the loop deck
* at ff, and Newton failed there on every ring cycle.
Nload3p vddbuf spare3 vddbuf vddbuf pmos_lvt nfin=13 asej={13*8.1e-16} adej={13*8.1e-16} psej={2*(13*27e-9+30e-9)} pdej={2*(13*27e-9+30e-9)}
Nload3n vss spare3 vss vss nmos_lvt nfin=13 asej={13*8.1e-16} adej={13*8.1e-16} psej={2*(13*27e-9+30e-9)} pdej={2*(13*27e-9+30e-9)}
Nload5p vddbuf spare5 vddbuf vddbuf pmos_lvt nfin=13 asej={13*8.1e-16} adej={13*8.1e-16} psej={2*(13*27e-9+30e-9)} pdej={2*(13*27e-9+30e-9)}
Nload5n vss spare5 vss vss nmos_lvt nfin=13 asej={13*8.1e-16} adej={13*8.1e-16} psej={2*(13*27e-9+30e-9)} pdej={2*(13*27e-9+30e-9)}
Nload7p vddbuf spare7 vddbuf vddbuf pmos_lvt nfin=13 asej={13*8.1e-16} adej={13*8.1e-16} psej={2*(13*27e-9+30e-9)} pdej={2*(13*27e-9+30e-9)}
Nload7n vss spare7 vss vss nmos_lvt nfin=13 asej={13*8.1e-16} adej={13*8.1e-16} psej={2*(13*27e-9+30e-9)} pdej={2*(13*27e-9+30e-9)}

* WIRING
cw_vring vring vss {cwire}
cw_spare3 spare3 vss {cwire}
cw_spare5 spare5 vss {cwire}
cw_spare7 spare7 vss {cwire}
.ends oscillator
