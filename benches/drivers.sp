* bench drivers and loads of the project's own devices, with junction areas, in place of kit
* cells, whose extracted netlists leave nodes without capacitance

.subckt bench_inverter in out vdd vss
Nn out in vss vss nmos_rvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ kit INVx1 size
Np out in vdd vdd pmos_rvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ kit INVx1 size
.ends

* squares a slow or behavioural edge and drives like a kit BUFx2
.subckt bench_buffer in out vdd vss
Nn1 mid in vss vss nmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ light input
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ light input
Nn2 out mid vss vss nmos_rvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ BUFx2 drive
Np2 out mid vdd vdd pmos_rvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ BUFx2 drive
Cw_mid mid vss {cwire}
.ends
