.subckt edge_latch set clr q vdd vss
Nsi_n sb set vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input stage, same for pulse and edge
Nsi_p sb set vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input stage, same for pulse and edge
Nsf_n sf sb vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ sharp edge into the stack
Nsf_p sf sb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ sharp edge into the stack
Nsd1_n sd1 sb vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: set edge window
Nsd1_p sd1 sb vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: set edge window
Nsd2_n sdl sd1 vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: set edge window
Nsd2_p sdl sd1 vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: set edge window
Nst_a qb sf ss vss nmos_slvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ 6 fins: flips within a 6 ps pulse
Nst_b ss sdl vss vss nmos_slvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ 6 fins: flips within a 6 ps pulse
Ncb_n cb clr vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clear input
Ncb_p cb clr vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clear input
Ncd1_n cd1 cb vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: wide clear window
Ncd1_p cd1 cb vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: wide clear window
Ncd2_n cd2 cd1 vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: wide clear window
Ncd2_p cd2 cd1 vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: wide clear window
Ncd3_n cdl cd2 vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: wide clear window
Ncd3_p cdl cd2 vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: wide clear window
Ncl_a qb cb cs vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: beats the keeper
Ncl_b cs cdl vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: beats the keeper
Nfb_n qf qb vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ light load on qb
Nfb_p qf qb vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ light load on qb
Nkp_n qb qf vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ keeper, completes the set
Nkp_p qb qf vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: weak, set overrides it
Nqx_n qx qf vss vss nmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ output buffer
Nqx_p qx qf vdd vdd pmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ output buffer
Nq_n q qx vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output, flip-flop clock pin
Nq_p q qx vdd vdd pmos_slvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ 3 fins: sharp rising edge
Cw_sb sb vss {cwire}
Cw_sf sf vss {cwire}
Cw_sd1 sd1 vss {cwire}
Cw_sdl sdl vss {cwire}
Cw_ss ss vss {cwire}
Cw_cb cb vss {cwire}
Cw_cd1 cd1 vss {cwire}
Cw_cd2 cd2 vss {cwire}
Cw_cdl cdl vss {cwire}
Cw_cs cs vss {cwire}
Cw_qb qb vss {cwire}
Cw_qf qf vss {cwire}
Cw_qx qx vss {cwire}
.ends
