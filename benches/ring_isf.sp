* ring impulse sensitivity from charge kicks, and device noise at the trip point
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param imid=1.0m qkick=0.25f vtrip=0.17 mainfins=184 crossfins=68

* BAND 3 AND TAILS
Vband1 bon 0 dc {vdd}
Vband0 boff 0 dc 0
Rb0 bon b0 1k
Rb1 bon b1 1k
Rb2 boff b2 1k
Vkick kick 0 dc 0
Iref 0 vref dc {imid}
Ikicked 0 vkic dc {imid}

* REFERENCE AND KICKED RINGS
xref vref b0 b1 b2 kick r0 r1 r2 r3 r4 r5 r6 r7 0 ring
xkic vkic b0 b1 b2 kick k0 k1 k2 k3 k4 k5 k6 k7 0 ring
Cr0 r0 0 {1f+cwire}
Cr1 r1 0 {1f+cwire}
Cr2 r2 0 {1f+cwire}
Cr3 r3 0 {1f+cwire}
Cr4 r4 0 {1f+cwire}
Cr5 r5 0 {1f+cwire}
Cr6 r6 0 {1f+cwire}
Cr7 r7 0 {1f+cwire}
Ck0 k0 0 {1f+cwire}
Ck1 k1 0 {1f+cwire}
Ck2 k2 0 {1f+cwire}
Ck3 k3 0 {1f+cwire}
Ck4 k4 0 {1f+cwire}
Ck5 k5 0 {1f+cwire}
Ck6 k6 0 {1f+cwire}
Ck7 k7 0 {1f+cwire}

* KICKS
* One kick a nanosecond is not a multiple of the period, so the kicks land at spread phases.
Ikick 0 k0 pulse(0 {qkick/10p} 3n 2p 2p 8p 1n 32)
.ic v(vref)=0.34 v(vkic)=0.34 v(r0)=0.3 v(r4)=0 v(k0)=0.3 v(k4)=0

* DEVICE NOISE AT THE TRIP POINT
Vgate gate 0 dc {vtrip} ac 1
Vdn dn 0 dc {vtrip}
Vdp dp 0 dc {-vtrip}
Egp gatep 0 gate 0 -1
Nn1 dn gate nm 0 nmos_slvt nfin={mainfins} asej={mainfins*8.1e-16} adej={mainfins*8.1e-16} psej={2*(mainfins*27e-9+30e-9)} pdej={2*(mainfins*27e-9+30e-9)}
Nn2 nm gate 0 0 nmos_slvt nfin={mainfins} asej={mainfins*8.1e-16} adej={mainfins*8.1e-16} psej={2*(mainfins*27e-9+30e-9)} pdej={2*(mainfins*27e-9+30e-9)}
Np1 dp gatep pm 0 pmos_slvt nfin={mainfins} asej={mainfins*8.1e-16} adej={mainfins*8.1e-16} psej={2*(mainfins*27e-9+30e-9)} pdej={2*(mainfins*27e-9+30e-9)}
Np2 pm gatep 0 0 pmos_slvt nfin={mainfins} asej={mainfins*8.1e-16} adej={mainfins*8.1e-16} psej={2*(mainfins*27e-9+30e-9)} pdej={2*(mainfins*27e-9+30e-9)}
Nx1 dn gate 0 0 nmos_slvt nfin={crossfins} asej={crossfins*8.1e-16} adej={crossfins*8.1e-16} psej={2*(crossfins*27e-9+30e-9)} pdej={2*(crossfins*27e-9+30e-9)}
Nx2 dp gatep 0 0 pmos_slvt nfin={crossfins} asej={crossfins*8.1e-16} adej={crossfins*8.1e-16} psej={2*(crossfins*27e-9+30e-9)} pdej={2*(crossfins*27e-9+30e-9)}
Hn outn 0 Vdn 1
Hp outp 0 Vdp 1

.options method=trap
.options sparse

.control
tran 2p 36n uic
wrdata isf_edges.txt v(r0) v(r4) v(k0) v(k4)
meas tran vring_avg avg v(vref) from=3n to=36n
echo isf_done = 1
noise v(outn) vgate dec 5 1e5 1e10
let noise_n_1meg = noise1.onoise_spectrum[5]
let noise_n_10g = noise1.onoise_spectrum[25]
echo noise_n_1meg = $&noise_n_1meg
echo noise_n_10g = $&noise_n_10g
noise v(outp) vgate dec 5 1e5 1e10
let noise_p_1meg = noise3.onoise_spectrum[5]
let noise_p_10g = noise3.onoise_spectrum[25]
echo noise_p_1meg = $&noise_p_1meg
echo noise_p_10g = $&noise_p_10g
op
let idn = -i(vdn)
let idp = i(vdp)
echo trip_current_n = $&idn
echo trip_current_p = $&idp
rusage time
.endc
.end
