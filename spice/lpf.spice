.subckt lpf vctrl vss
R1 vctrl zero {16k*rscale}
C1 zero vss {6p*cscale}
C2 vctrl vss {180f*cscale}
CW1 zero vss {cwire}
.ends lpf
