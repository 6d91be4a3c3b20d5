* ring start-up from a tail ramp and from the common-mode latch
.include header.spice
.include cells.spice
.include $ROOT/spice/ring.spice

.param imid=1.0m

* BAND AND KICK
Vband bands 0 dc 0
Rb0 bands b0 1k
Rb1 bands b1 1k
Rb2 bands b2 1k
Vkick kick 0 dc 0

* RAMP FROM ZERO
Iramp 0 vra pwl(0 0 1n {imid})
xramp vra b0 b1 b2 kick ra0 ra1 ra2 ra3 ra4 ra5 ra6 ra7 0 ring
Cra0 ra0 0 {1f+cwire}
Cra1 ra1 0 {1f+cwire}
Cra2 ra2 0 {1f+cwire}
Cra3 ra3 0 {1f+cwire}
Cra4 ra4 0 {1f+cwire}
Cra5 ra5 0 {1f+cwire}
Cra6 ra6 0 {1f+cwire}
Cra7 ra7 0 {1f+cwire}

* LATCHED START
* Every stage starts with outp = outn, alternating high and low around the loop.
Ilatch 0 vla dc {imid}
xlatch vla b0 b1 b2 kick la0 la1 la2 la3 la4 la5 la6 la7 0 ring
Cla0 la0 0 {1f+cwire}
Cla1 la1 0 {1f+cwire}
Cla2 la2 0 {1f+cwire}
Cla3 la3 0 {1f+cwire}
Cla4 la4 0 {1f+cwire}
Cla5 la5 0 {1f+cwire}
Cla6 la6 0 {1f+cwire}
Cla7 la7 0 {1f+cwire}
.ic v(vla)=0.35 v(la0)=0.35 v(la4)=0.35 v(la1)=0 v(la5)=0 v(la2)=0.35 v(la6)=0.35 v(la3)=0 v(la7)=0

* KICK WHILE RUNNING
* The kick is held for 1 ns and must leave the ring running after release.
Vkicked kicks 0 pwl(0 0 4n 0 4.015n {vdd} 5n {vdd} 5.015n 0)
Rkicked kicks kickk 1k
Ikicked 0 vki dc {imid}
xkicked vki b0 b1 b2 kickk ki0 ki1 ki2 ki3 ki4 ki5 ki6 ki7 0 ring
Cki0 ki0 0 {1f+cwire}
Cki1 ki1 0 {1f+cwire}
Cki2 ki2 0 {1f+cwire}
Cki3 ki3 0 {1f+cwire}
Cki4 ki4 0 {1f+cwire}
Cki5 ki5 0 {1f+cwire}
Cki6 ki6 0 {1f+cwire}
Cki7 ki7 0 {1f+cwire}
.ic v(vki)=0.35 v(ki0)=0.3 v(ki4)=0

.options method=trap
.tran 4p 8n uic

.control
run
let ramp_swing = v(ra0)-v(ra4)-0.7*v(vra)
let latch_swing = v(la0)-v(la4)-0.7*v(vla)
meas tran t_ramp when ramp_swing=0 rise=1
meas tran t_latch when latch_swing=0 rise=1
let kick_swing = v(ki0)-v(ki4)-0.7*v(vki)
meas tran t_kick when kick_swing=0 rise=1 from=5n
meas tran kick_last when kick_swing=0 rise=6 from=5n
meas tran ramp_last when ramp_swing=0 rise=10
meas tran latch_last when latch_swing=0 rise=10
meas tran ramp_end when v(ra0)=v(ra4) rise=1 from=6n
meas tran latch_end when v(la0)=v(la4) rise=1 from=6n
let ns_ramp = t_ramp*1e9
echo startup_ramp_ns = $&ns_ramp
let ns_latch = t_latch*1e9
echo startup_latch_ns = $&ns_latch
let ns_kick = (t_kick-5n)*1e9
echo restart_after_kick_ns = $&ns_kick
rusage time
.endc
.end
