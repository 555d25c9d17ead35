.subckt ico itune inj bias_en outp outn vdd vss

* tuning current mirror
Nmirror_in itune itune vdd vdd pmos_lvt l=40n nfin=64 asej=46.656f adej=46.656f psej=3510n pdej=3510n $ diode, long for flicker
Nmirror_out tail itune vdd vdd pmos_lvt l=40n nfin=64 asej=46.656f adej=46.656f psej=3510n pdej=3510n $ 64 fins: saturated at 400 ua
Cw_tail tail vss {cwire}

* steering and reset
Nsteer_a ramp_a lat_a tail vdd pmos_lvt l=20n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ 32 fins: keeps tail off the mirror's knee
Nsteer_b ramp_b lat_b tail vdd pmos_lvt l=20n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ 32 fins: keeps tail off the mirror's knee
Nreset_a ramp_a lat_a vss vss nmos_lvt l=20n nfin=24 asej=17.496f adej=17.496f psej=1350n pdej=1350n $ 24 fins: empties ramp at 7 ghz
Nreset_b ramp_b lat_b vss vss nmos_lvt l=20n nfin=24 asej=17.496f adej=17.496f psej=1350n pdej=1350n $ 24 fins: empties ramp at 7 ghz

* ramp capacitors
Cramp_a ramp_a vss {52f*cscale}
Cramp_b ramp_b vss {52f*cscale}
Cw_ramp_a ramp_a vss {cwire}
Cw_ramp_b ramp_b vss {cwire}

* injection, only ramp_a driven
Ninject_a ramp_a inj vss vss nmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ 12 fins: beta near 0.3
Ninject_b ramp_b vss vss vss nmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ load match, off

* start
Nhold_p hold bias_en vdd vdd pmos_rvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ enable inverter
Nhold_n hold bias_en vss vss nmos_rvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ enable inverter
Cw_hold hold vss {cwire}
Nstart_a ramp_a vss vss vss nmos_rvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ load match, off
Nstart_b ramp_b hold vss vss nmos_rvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins: breaks the both-high state

* slope enhancement, side a
Nfirst_p_a sharp_a ramp_a vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ weak pull-up
Nfirst_n_a sharp_a ramp_a vss vss nmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ 12 fins: fast fall, low threshold
Nsecond_p_a seb_a sharp_a vdd vdd pmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ drives pull-down gate
Nsecond_n_a seb_a sharp_a vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ release edge
Cw_sharp_a sharp_a vss {cwire}
Cw_seb_a seb_a vss {cwire}

* slope enhancement, side b
Nfirst_p_b sharp_b ramp_b vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ weak pull-up
Nfirst_n_b sharp_b ramp_b vss vss nmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ 12 fins: fast fall, low threshold
Nsecond_p_b seb_b sharp_b vdd vdd pmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ drives pull-down gate
Nsecond_n_b seb_b sharp_b vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ release edge
Cw_sharp_b sharp_b vss {cwire}
Cw_seb_b seb_b vss {cwire}

* latch
* each side is also set high from its own first seb stage, so the rising latch node
* moves with the falling one and the duty cycle at outp stays near 50%
Npull_a lat_b seb_a vss vss nmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: beats latch pmos
Npull_b lat_a seb_b vss vss nmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: beats latch pmos
Nset_a lat_a sharp_a vdd vdd pmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: matches pull-down edge
Nset_b lat_b sharp_b vdd vdd pmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins: matches pull-down edge
Nlatch_p_a lat_a lat_b vdd vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ latch
Nlatch_n_a lat_a lat_b vss vss nmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ latch
Nlatch_p_b lat_b lat_a vdd vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ latch
Nlatch_n_b lat_b lat_a vss vss nmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ latch
Cw_lat_a lat_a vss {cwire}
Cw_lat_b lat_b vss {cwire}

* outputs, outp rises as ramp_a starts
Noutp_p outp lat_a vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output
Noutp_n outp lat_a vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output
Noutn_p outn lat_b vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output
Noutn_n outn lat_b vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output
.ends
