* device tables: current, gm, gds and capacitances per fin against gate voltage
.include header.spice

.param vds=0.2 dvds=0.01 nfin=10
.csparam vds={vds}
.csparam dvds={dvds}

* BIAS
Vg g 0 dc 0
Egp gp 0 g 0 -1

* NMOS
Vdnrvt1 dnrvt1 0 dc {vds}
Nnrvt1a dnrvt1 g 0 0 nmos_rvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdnrvt2 dnrvt2 0 dc {vds}
Nnrvt2a dnrvt2 g mnrvt2 0 nmos_rvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Nnrvt2b mnrvt2 g 0 0 nmos_rvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdnlvt1 dnlvt1 0 dc {vds}
Nnlvt1a dnlvt1 g 0 0 nmos_lvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdnlvt2 dnlvt2 0 dc {vds}
Nnlvt2a dnlvt2 g mnlvt2 0 nmos_lvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Nnlvt2b mnlvt2 g 0 0 nmos_lvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdnslvt1 dnslvt1 0 dc {vds}
Nnslvt1a dnslvt1 g 0 0 nmos_slvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdnslvt2 dnslvt2 0 dc {vds}
Nnslvt2a dnslvt2 g mnslvt2 0 nmos_slvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Nnslvt2b mnslvt2 g 0 0 nmos_slvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}

* PMOS
Vdprvt1 dprvt1 0 dc {-vds}
Nprvt1a dprvt1 gp 0 0 pmos_rvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdprvt2 dprvt2 0 dc {-vds}
Nprvt2a dprvt2 gp mprvt2 0 pmos_rvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Nprvt2b mprvt2 gp 0 0 pmos_rvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdplvt1 dplvt1 0 dc {-vds}
Nplvt1a dplvt1 gp 0 0 pmos_lvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdplvt2 dplvt2 0 dc {-vds}
Nplvt2a dplvt2 gp mplvt2 0 pmos_lvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Nplvt2b mplvt2 gp 0 0 pmos_lvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdpslvt1 dpslvt1 0 dc {-vds}
Npslvt1a dpslvt1 gp 0 0 pmos_slvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Vdpslvt2 dpslvt2 0 dc {-vds}
Npslvt2a dpslvt2 gp mpslvt2 0 pmos_slvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}
Npslvt2b mpslvt2 gp 0 0 pmos_slvt nfin={nfin} asej={nfin*8.1e-16} adej={nfin*8.1e-16} psej={2*(nfin*27e-9+30e-9)} pdej={2*(nfin*27e-9+30e-9)}

.options method=trap

.control
save v(g) i(vdnrvt1) @nnrvt1a[cgg] @nnrvt1a[cdd] i(vdnrvt2) @nnrvt2a[cgg] @nnrvt2a[cdd] @nnrvt2b[cgg] i(vdnlvt1) @nnlvt1a[cgg] @nnlvt1a[cdd] i(vdnlvt2) @nnlvt2a[cgg] @nnlvt2a[cdd] @nnlvt2b[cgg] i(vdnslvt1) @nnslvt1a[cgg] @nnslvt1a[cdd] i(vdnslvt2) @nnslvt2a[cgg] @nnslvt2a[cdd] @nnslvt2b[cgg] i(vdprvt1) @nprvt1a[cgg] @nprvt1a[cdd] i(vdprvt2) @nprvt2a[cgg] @nprvt2a[cdd] @nprvt2b[cgg] i(vdplvt1) @nplvt1a[cgg] @nplvt1a[cdd] i(vdplvt2) @nplvt2a[cgg] @nplvt2a[cdd] @nplvt2b[cgg] i(vdpslvt1) @npslvt1a[cgg] @npslvt1a[cdd] i(vdpslvt2) @npslvt2a[cgg] @npslvt2a[cdd] @npslvt2b[cgg]
let vdsb = vds + dvds
dc vg 0 0.7 0.005
wrdata tables_vds.txt i(vdnrvt1) @nnrvt1a[cgg] @nnrvt1a[cdd] i(vdnrvt2) @nnrvt2a[cgg] @nnrvt2a[cdd] @nnrvt2b[cgg] i(vdnlvt1) @nnlvt1a[cgg] @nnlvt1a[cdd] i(vdnlvt2) @nnlvt2a[cgg] @nnlvt2a[cdd] @nnlvt2b[cgg] i(vdnslvt1) @nnslvt1a[cgg] @nnslvt1a[cdd] i(vdnslvt2) @nnslvt2a[cgg] @nnslvt2a[cdd] @nnslvt2b[cgg] i(vdprvt1) @nprvt1a[cgg] @nprvt1a[cdd] i(vdprvt2) @nprvt2a[cgg] @nprvt2a[cdd] @nprvt2b[cgg] i(vdplvt1) @nplvt1a[cgg] @nplvt1a[cdd] i(vdplvt2) @nplvt2a[cgg] @nplvt2a[cdd] @nplvt2b[cgg] i(vdpslvt1) @npslvt1a[cgg] @npslvt1a[cdd] i(vdpslvt2) @npslvt2a[cgg] @npslvt2a[cdd] @npslvt2b[cgg]
alter vdnrvt1 dc = $&vdsb
alter vdnrvt2 dc = $&vdsb
alter vdnlvt1 dc = $&vdsb
alter vdnlvt2 dc = $&vdsb
alter vdnslvt1 dc = $&vdsb
alter vdnslvt2 dc = $&vdsb
alter vdprvt1 dc = -$&vdsb
alter vdprvt2 dc = -$&vdsb
alter vdplvt1 dc = -$&vdsb
alter vdplvt2 dc = -$&vdsb
alter vdpslvt1 dc = -$&vdsb
alter vdpslvt2 dc = -$&vdsb
dc vg 0 0.7 0.005
wrdata tables_vdsb.txt i(vdnrvt1) i(vdnrvt2) i(vdnlvt1) i(vdnlvt2) i(vdnslvt1) i(vdnslvt2) i(vdprvt1) i(vdprvt2) i(vdplvt1) i(vdplvt2) i(vdpslvt1) i(vdpslvt2)
echo tables_done = 1
.endc
.end
