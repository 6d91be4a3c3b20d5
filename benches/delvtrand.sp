* crux-quadrant threshold offset check: delvtrand against the same change of gate voltage, one fin of each polarity
.include header.spice

.param offset=20m

vd d 0 {vdd}
vg g 0 {vdd/2}
vgs gs 0 {vdd/2+offset}
vdp dp 0 {-vdd}
vgp gp 0 {-vdd/2}
vgsp gsp 0 {-vdd/2-offset}

* PLAIN, OFFSET, AND GATE MOVED BY THE OFFSET
N1 d g 0 0 nmos_rvt nfin=1
N2 d g 0 0 nmos_rvt nfin=1 delvtrand={offset}
N3 d gs 0 0 nmos_rvt nfin=1
N4 dp gp 0 0 pmos_rvt nfin=1
N5 dp gp 0 0 pmos_rvt nfin=1 delvtrand={offset}
N6 dp gsp 0 0 pmos_rvt nfin=1

.control
op
let n_plain = @n1[ids]
let n_offset = @n2[ids]
let n_gate = @n3[ids]
let p_plain = -@n4[ids]
let p_offset = -@n5[ids]
let p_gate = -@n6[ids]
print n_plain n_offset n_gate p_plain p_offset p_gate
.endc
.end
