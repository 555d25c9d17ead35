.subckt out_buffer in out vdd vss
Nn1 mid in vss vss nmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ small: loads outp
Np1 mid in vdd vdd pmos_rvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ 3 fins: threshold near mid-supply at ss
Nn2 out mid vss vss nmos_rvt l=20n nfin=5 asej=3.645f adej=3.645f psej=324n pdej=324n $ taper 2.4
Np2 out mid vdd vdd pmos_rvt l=20n nfin=7 asej=5.103f adej=5.103f psej=432n pdej=432n $ 7 fins: centres the duty cycle
Cw_mid mid vss {cwire}
.ends
