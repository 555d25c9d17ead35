.subckt pulse_gen ref en pulse vdd vss
Nin_n refb ref vss vss nmos_lvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ input inverter
Nin_p refb ref vdd vdd pmos_lvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ input inverter
Nck_n clk refb vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: sharp edge into the nand
Nck_p clk refb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: sharp edge into the nand
Ndl_n delay refb vss vss nmos_lvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ slow stage, sets the width: 3 fins into a device load, so the wire is a small share
Ndl_p delay refb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ 3 fins, as the nmos
Ncap_delay vss delay vss vss nmos_lvt l=20n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ gate load: 32 fins, so the wire load is a small share of the width
Nlt_na late delay vss vss nmos_slvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ 6 fins: drives late into the nand gates, so its wire is a small share
Nlt_nb late holdb vss vss nmos_lvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ holds late low when disabled, scaled with the nor
Nlt_pa lp holdb vdd vdd pmos_lvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ enable in the nor, scaled with the nor
Nlt_pb late delay lp vdd pmos_lvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ nor pull-up, 6 fins
Ntg_n en refb hold vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ open while ref is low
Ntg_p en clk hold vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ open while ref is low
Nhi_n holdb hold vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ latch inverter
Nhi_p holdb hold vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ latch inverter
Nkn_a keepn holdb vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ weak keeper
Nkn_b hold clk keepn vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ keeper on while ref is high
Nkp_a keepp holdb vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ weak keeper
Nkp_b hold refb keepp vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ keeper on while ref is high
Nna_a pulseb clk sa vss nmos_slvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ 6 fins: pulseb reaches ground inside the short overlap at ff, also under mismatch
Nna_b sa late vss vss nmos_slvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ 6 fins: pulseb reaches ground inside the short overlap at ff, also under mismatch
Npa_a pulseb clk vdd vdd pmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nand pull-up
Npa_b pulseb late vdd vdd pmos_slvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ 3 fins: ends the pulse against the 6-fin nand stack
Nb1_n pa pulseb vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ taper
Nb1_p pa pulseb vdd vdd pmos_slvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ 3 fins: the narrow pulse's start keeps its swing
Nb2_n pbb pa vss vss nmos_slvt l=20n nfin=5 asej=3.645f adej=3.645f psej=324n pdej=324n $ taper
Nb2_p pbb pa vdd vdd pmos_slvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins: sharp end of the pulse
Nout_n pulse pbb vss vss nmos_slvt l=20n nfin=18 asej=13.122f adej=13.122f psej=1026n pdej=1026n $ 18 fins: sharp fall into the 12-fin injection gate
Nout_p pulse pbb vdd vdd pmos_slvt l=20n nfin=18 asej=13.122f adej=13.122f psej=1026n pdej=1026n $ 18 fins: injection gate plus 1 ff
Cw_refb refb vss {cwire}
Cw_clk clk vss {cwire}
Cw_delay delay vss {cwire}
Cw_late late vss {cwire}
Cw_lp lp vss {cwire}
Cw_hold hold vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_keepn keepn vss {cwire}
Cw_keepp keepp vss {cwire}
Cw_pulseb pulseb vss {cwire}
Cw_sa sa vss {cwire}
Cw_pa pa vss {cwire}
Cw_pbb pbb vss {cwire}
.ends
