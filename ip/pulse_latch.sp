.subckt pulse_latch pulse clr q vdd vss
* the replica's copy of the ramp start: the replica pulse sets q, the outp copy, as the injection
* pulse lands where the oscillator's outp edge follows; two stages, so the set delay stays near the
* few ps by which outp follows the pulse in lock. clr (refb) clears it while the reference is low
Nset qb pulse vss vss nmos_slvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ 6 fins, gate on the pulse itself: no inverter narrows it
Ncb_n cb clr vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clear inverter
Ncb_p cb clr vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clear inverter
Nclr qb cb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: beats the 1-fin keeper nmos
Nkp_n qb q vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ keeper, completes the set
Nkp_p qb q vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: weak, the set overrides it
Nq_n q qb vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ drives the outp copy, as edge_latch's output
Nq_p q qb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: rises about as fast as outp, which 6 latch fins drive
Cw_qb qb vss {cwire}
Cw_cb cb vss {cwire}
.ends
