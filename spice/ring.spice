.subckt ring vring band0 band1 band2 kick ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vss

* STAGES
* The last stage's outputs are crossed into stage 0 for the loop inversion.
xstage0 ph7 ph3 ph0 ph4 vring vss delay_cell
xstage1 ph0 ph4 ph1 ph5 vring vss delay_cell
xstage2 ph1 ph5 ph2 ph6 vring vss delay_cell
xstage3 ph2 ph6 ph3 ph7 vring vss delay_cell

* BAND CAPACITORS
xband0 ph0 band0 band1 band2 vss band_cap
xband1 ph1 band0 band1 band2 vss band_cap
xband2 ph2 band0 band1 band2 vss band_cap
xband3 ph3 band0 band1 band2 vss band_cap
xband4 ph4 band0 band1 band2 vss band_cap
xband5 ph5 band0 band1 band2 vss band_cap
xband6 ph6 band0 band1 band2 vss band_cap
xband7 ph7 band0 band1 band2 vss band_cap

* KICK
* The kick pulls ph0 alone to vss. A short from ph0 to ph4 would not break a common-mode
* state, where both are already equal. Gate-grounded twins keep the eight loads identical.
Nkick ph0 kick vss vss nmos_lvt nfin=8 asej={8*8.1e-16} adej={8*8.1e-16} psej={2*(8*27e-9+30e-9)} pdej={2*(8*27e-9+30e-9)}
Nkick1 ph1 vss vss vss nmos_lvt nfin=8 asej={8*8.1e-16} adej={8*8.1e-16} psej={2*(8*27e-9+30e-9)} pdej={2*(8*27e-9+30e-9)}
Nkick2 ph2 vss vss vss nmos_lvt nfin=8 asej={8*8.1e-16} adej={8*8.1e-16} psej={2*(8*27e-9+30e-9)} pdej={2*(8*27e-9+30e-9)}
Nkick3 ph3 vss vss vss nmos_lvt nfin=8 asej={8*8.1e-16} adej={8*8.1e-16} psej={2*(8*27e-9+30e-9)} pdej={2*(8*27e-9+30e-9)}
Nkick4 ph4 vss vss vss nmos_lvt nfin=8 asej={8*8.1e-16} adej={8*8.1e-16} psej={2*(8*27e-9+30e-9)} pdej={2*(8*27e-9+30e-9)}
Nkick5 ph5 vss vss vss nmos_lvt nfin=8 asej={8*8.1e-16} adej={8*8.1e-16} psej={2*(8*27e-9+30e-9)} pdej={2*(8*27e-9+30e-9)}
Nkick6 ph6 vss vss vss nmos_lvt nfin=8 asej={8*8.1e-16} adej={8*8.1e-16} psej={2*(8*27e-9+30e-9)} pdej={2*(8*27e-9+30e-9)}
Nkick7 ph7 vss vss vss nmos_lvt nfin=8 asej={8*8.1e-16} adej={8*8.1e-16} psej={2*(8*27e-9+30e-9)} pdej={2*(8*27e-9+30e-9)}

* WIRING
Cwire0 ph0 vss {cwire}
Cwire1 ph1 vss {cwire}
Cwire2 ph2 vss {cwire}
Cwire3 ph3 vss {cwire}
Cwire4 ph4 vss {cwire}
Cwire5 ph5 vss {cwire}
Cwire6 ph6 vss {cwire}
Cwire7 ph7 vss {cwire}
.ends ring
