.subckt loop_filter vctrl vss
R1 vctrl nz {8.4k*rscale}
C1 nz vss {15p*cscale}
C2 vctrl vss {0.95p*cscale}
Cw_nz nz vss {cwire}
.ends
