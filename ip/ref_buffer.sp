.subckt ref_buffer ref_in ref refb vdd vss
Nn1 a ref_in vss vss nmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input stage
Np1 a ref_in vdd vdd pmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input stage
Nn2 b a vss vss nmos_rvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ sharpens the slow input
Np2 b a vdd vdd pmos_rvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ sharpens the slow input
Nn3 c b vss vss nmos_rvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ true path inverter
Np3 c b vdd vdd pmos_rvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: rise matches the pass gate
Nt1 b vdd d vss nmos_rvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ pass gate, always on
Nt2 b vss d vdd pmos_rvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ pass gate, always on
Nk1 d c vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ weak cross-couple
Nk2 d c vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ weak cross-couple
Nk3 c d vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ weak cross-couple
Nk4 c d vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ weak cross-couple
Nn4 ref c vss vss nmos_rvt l=20n nfin=7 asej=5.103f adej=5.103f psej=432n pdej=432n $ 7 fins: 15-25 ps edges at tt
Np4 ref c vdd vdd pmos_rvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins: rise matches fall
Nn5 refb d vss vss nmos_rvt l=20n nfin=7 asej=5.103f adej=5.103f psej=432n pdej=432n $ copy of the ref driver
Np5 refb d vdd vdd pmos_rvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ copy of the ref driver
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_d d vss {cwire}
.ends
