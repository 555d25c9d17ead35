.subckt pfd ref_edge div_edge up upb dn dnb phase_ok vdd vss
Nrefa_n ref_b ref_edge vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input buffer
Nrefa_p ref_b ref_edge vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input buffer
Nreff_n ref_f ref_b vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ fast edge into the set stack
Nreff_p ref_f ref_b vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ fast edge into the set stack
Nrefw0_n ref_w0 ref_b vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Nrefw0_p ref_w0 ref_b vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Nrefw1_n ref_w ref_w0 vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Nrefw1_p ref_w ref_w0 vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Nrefs_n ref_sb ref_edge vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: drives two 16-fin window drivers
Nrefs_p ref_sb ref_edge vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: drives two 16-fin window drivers
Nrefs2_n ref_s ref_sb vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
Nrefs2_p ref_s ref_sb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
Ndiva_n div_b div_edge vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input buffer
Ndiva_p div_b div_edge vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input buffer
Ndivf_n div_f div_b vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ fast edge into the set stack
Ndivf_p div_f div_b vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ fast edge into the set stack
Ndivw0_n div_w0 div_b vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Ndivw0_p div_w0 div_b vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Ndivw1_n div_w div_w0 vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Ndivw1_p div_w div_w0 vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Ndivs_n div_sb div_edge vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: drives two 16-fin window drivers
Ndivs_p div_sb div_edge vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: drives two 16-fin window drivers
Ndivs2_n div_s div_sb vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
Ndivs2_p div_s div_sb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
Nust_a u_qb ref_f u_m vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ sets on the rising edge
Nust_b u_m ref_w vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ open for the set window only
Nurs u_qb rstb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: beats the keeper
Nuq_n u_q u_qb vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: drives the 16-fin up driver and the reset nand
Nuq_p u_q u_qb vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: drives the 16-fin up driver and the reset nand
Nuk_n u_qb u_q vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm keeper: weak, the reset overrides it
Nuk_p u_qb u_q vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 20 nm: the latch powers up clear, the set stack overrides it
Ndst_a d_qb div_f d_m vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ sets on the rising edge
Ndst_b d_m div_w vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ open for the set window only
Ndrs d_qb rstb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: beats the keeper
Ndq_n d_q d_qb vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: same as the up side
Ndq_p d_q d_qb vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: same as the up side
Ndk_n d_qb d_q vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm keeper: weak, the reset overrides it
Ndk_p d_qb d_q vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 20 nm: the latch powers up clear, the set stack overrides it
Nrsn_na rstb u_q rsn_m vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ slvt, 4 fins in series: drives both reset gates, no delay stage
Nrsn_nb rsn_m d_q vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ slvt, 4 fins in series: drives both reset gates, no delay stage
Nrsn_pa rstb u_q vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: the release, after the pulse has ended
Nrsn_pb rstb d_q vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: the release, after the pulse has ended
Nupo_n upb u_q vss vss nmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins: drives the up switches
Nupo_p upb u_q vdd vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins: drives the up switches
Nupd_n up upb vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ from upb: pump on before dummy off
Nupd_p up upb vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ from upb: pump on before dummy off
Ndni_n dn_x d_q vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ from d_q, not d_qb: the latch node stays light and settles
Ndni_p dn_x d_q vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: its extra stage offsets u_q's heavier load
Ndno_n dn dn_x vss vss nmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins, as the up driver: drives the dn switches
Ndno_p dn dn_x vdd vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins, as the up driver: drives the dn switches
Ndnd_n dnb dn vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ from dn: pump on before dummy off
Ndnd_p dnb dn vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ from dn: pump on before dummy off
Nokn_na ok_n late okn_m vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ in time
Nokn_nb okn_m early vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ in time
Nokn_pa ok_n late vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ in time
Nokn_pb ok_n early vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ in time
Nokc_n ok_ck ref_s vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ falling-edge clock
Nokc_p ok_ck ref_s vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ falling-edge clock
Nfoci_n fo_cb ok_ck vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nfoci_p fo_cb ok_ck vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nfocd_n fo_cd fo_cb vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nfocd_p fo_cd fo_cb vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nfomt_n ok_n fo_cb fo_m1 vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ held, master
Nfomt_p ok_n fo_cd fo_m1 vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ held, master
Nfomi_n fo_m2 fo_m1 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ held, master
Nfomi_p fo_m2 fo_m1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: the held master powers up with fo_m2 high
Nfomf_pa fo_mp fo_m2 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nfomf_pb fo_m1 fo_cb fo_mp vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nfomf_na fo_m1 fo_cd fo_mn vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nfomf_nb fo_mn fo_m2 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nfost_n fo_m2 fo_cd fo_s1 vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ held, slave
Nfost_p fo_m2 fo_cb fo_s1 vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ held, slave
Nfosi_n ok_q fo_s1 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ held, slave
Nfosi_p ok_q fo_s1 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ held, slave
Nfosf_pa fo_sp ok_q vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nfosf_pb fo_s1 fo_cd fo_sp vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nfosf_na fo_s1 fo_cb fo_sn vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nfosf_nb fo_sn ok_q vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Noko_n phase_ok ok_q vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output
Noko_p phase_ok ok_q vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output
Nlad_n la_a ref_sb vss vss nmos_slvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: well under the resistor, matched in both paths
Nlad_p la_a ref_sb vdd vdd pmos_slvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: well under the resistor, matched in both paths
Rla la_a la_c {11.7k*rscale}
Nlac vdd la_c vdd vss nmos_rvt l=20n nfin=240 asej=174.96f adej=174.96f psej=13014n pdej=13014n $ off: overlap and fringe only, steady over corners
Nlar_n la_r la_c vss vss nmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 1 fin: little gate capacitance on the window node
Nlar_p la_r la_c vdd vdd pmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 1 fin: little gate capacitance on the window node
Nlao_n la la_r vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ readout, same in both paths
Nlao_p la la_r vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ readout, same in both paths
Nlbd_n lb_a div_sb vss vss nmos_slvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: well under the resistor, matched in both paths
Nlbd_p lb_a div_sb vdd vdd pmos_slvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: well under the resistor, matched in both paths
Rlb lb_a lb_c {5.85k*rscale}
Nlbc vdd lb_c vdd vss nmos_rvt l=20n nfin=240 asej=174.96f adej=174.96f psej=13014n pdej=13014n $ off: overlap and fringe only, steady over corners
Nlbr_n lb_r lb_c vss vss nmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 1 fin: little gate capacitance on the window node
Nlbr_p lb_r lb_c vdd vdd pmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 1 fin: little gate capacitance on the window node
Nlbo_n lb lb_r vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ readout, same in both paths
Nlbo_p lb lb_r vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ readout, same in both paths
Nlia lma la lma_s vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ first edge wins
Nlxa lma_s lmb vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ shut once the other side wins
Nlib lmb lb lmb_s vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ first edge wins
Nlxb lmb_s lma vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ shut once the other side wins
Nlua lma lmb vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ holds the loser high
Nlub lmb lma vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ holds the loser high
Nlpa lma pre_b vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ precharge
Nlpb lmb pre_b vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ precharge
Nlka lma late_x vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: weak keeper of the waiting state
Nlkb lmb late vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: weak keeper of the waiting state
Nlqa_n late_x lma vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ same load as the other side
Nlqa_p late_x lma vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ same load as the other side
Nlqb_n late lmb vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ in time when the second input won
Nlqb_p late lmb vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ in time when the second input won
Nead_n ea_a div_sb vss vss nmos_slvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: well under the resistor, matched in both paths
Nead_p ea_a div_sb vdd vdd pmos_slvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: well under the resistor, matched in both paths
Rea ea_a ea_c {11.7k*rscale}
Neac vdd ea_c vdd vss nmos_rvt l=20n nfin=240 asej=174.96f adej=174.96f psej=13014n pdej=13014n $ off: overlap and fringe only, steady over corners
Near_n ea_r ea_c vss vss nmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 1 fin: little gate capacitance on the window node
Near_p ea_r ea_c vdd vdd pmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 1 fin: little gate capacitance on the window node
Neao_n ea ea_r vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ readout, same in both paths
Neao_p ea ea_r vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ readout, same in both paths
Nebd_n eb_a ref_sb vss vss nmos_slvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: well under the resistor, matched in both paths
Nebd_p eb_a ref_sb vdd vdd pmos_slvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: well under the resistor, matched in both paths
Reb eb_a eb_c {5.85k*rscale}
Nebc vdd eb_c vdd vss nmos_rvt l=20n nfin=240 asej=174.96f adej=174.96f psej=13014n pdej=13014n $ off: overlap and fringe only, steady over corners
Nebr_n eb_r eb_c vss vss nmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 1 fin: little gate capacitance on the window node
Nebr_p eb_r eb_c vdd vdd pmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 1 fin: little gate capacitance on the window node
Nebo_n eb eb_r vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ readout, same in both paths
Nebo_p eb eb_r vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ readout, same in both paths
Neia ema ea ema_s vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ first edge wins
Nexa ema_s emb vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ shut once the other side wins
Neib emb eb emb_s vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ first edge wins
Nexb emb_s ema vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ shut once the other side wins
Neua ema emb vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ holds the loser high
Neub emb ema vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ holds the loser high
Nepa ema pre_b vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ precharge
Nepb emb pre_b vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ precharge
Neka ema early_x vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: weak keeper of the waiting state
Nekb emb early vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: weak keeper of the waiting state
Neqa_n early_x ema vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ same load as the other side
Neqa_p early_x ema vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ same load as the other side
Neqb_n early emb vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ in time when the second input won
Neqb_p early emb vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ in time when the second input won
Npd0_n pre_d0 ok_ck vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ lvt, 40 nm: precharge after the held flop closes, defined at power-up
Npd0_p pre_d0 ok_ck vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ lvt, 40 nm: precharge after the held flop closes, defined at power-up
Npd1_n pre_d1 pre_d0 vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ lvt, 40 nm: precharge after the held flop closes, defined at power-up
Npd1_p pre_d1 pre_d0 vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ lvt, 40 nm: precharge after the held flop closes, defined at power-up
Npre_na pre_b ref_sb pre_m vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ precharge while the reference is low
Npre_nb pre_m pre_d1 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ precharge while the reference is low
Npre_pa pre_b ref_sb vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ released by the reference edge
Npre_pb pre_b pre_d1 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ released by the reference edge
Npdm_n pre_x div_sb vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ same load on div_sb as on ref_sb
Npdm_p pre_x div_sb vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ same load on div_sb as on ref_sb
Cw_ref_b ref_b vss {cwire}
Cw_ref_f ref_f vss {cwire}
Cw_ref_w0 ref_w0 vss {cwire}
Cw_ref_w ref_w vss {cwire}
Cw_ref_sb ref_sb vss {cwire}
Cw_ref_s ref_s vss {cwire}
Cw_div_b div_b vss {cwire}
Cw_div_f div_f vss {cwire}
Cw_div_w0 div_w0 vss {cwire}
Cw_div_w div_w vss {cwire}
Cw_div_sb div_sb vss {cwire}
Cw_div_s div_s vss {cwire}
Cw_u_qb u_qb vss {cwire}
Cw_u_m u_m vss {cwire}
Cw_u_q u_q vss {cwire}
Cw_d_qb d_qb vss {cwire}
Cw_d_m d_m vss {cwire}
Cw_d_q d_q vss {cwire}
Cw_rsn_m rsn_m vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_dn_x dn_x vss {cwire}
Cw_ok_n ok_n vss {cwire}
Cw_okn_m okn_m vss {cwire}
Cw_ok_ck ok_ck vss {cwire}
Cw_fo_cb fo_cb vss {cwire}
Cw_fo_cd fo_cd vss {cwire}
Cw_fo_m1 fo_m1 vss {cwire}
Cw_fo_m2 fo_m2 vss {cwire}
Cw_fo_mp fo_mp vss {cwire}
Cw_fo_mn fo_mn vss {cwire}
Cw_fo_s1 fo_s1 vss {cwire}
Cw_fo_sp fo_sp vss {cwire}
Cw_fo_sn fo_sn vss {cwire}
Cw_ok_q ok_q vss {cwire}
Cw_la_a la_a vss {cwire}
Cw_la_c la_c vss {cwire}
Cw_la_r la_r vss {cwire}
Cw_la la vss {cwire}
Cw_lb_a lb_a vss {cwire}
Cw_lb_c lb_c vss {cwire}
Cw_lb_r lb_r vss {cwire}
Cw_lb lb vss {cwire}
Cw_lma lma vss {cwire}
Cw_lma_s lma_s vss {cwire}
Cw_lmb lmb vss {cwire}
Cw_lmb_s lmb_s vss {cwire}
Cw_pre_b pre_b vss {cwire}
Cw_late_x late_x vss {cwire}
Cw_ea_a ea_a vss {cwire}
Cw_ea_c ea_c vss {cwire}
Cw_ea_r ea_r vss {cwire}
Cw_ea ea vss {cwire}
Cw_eb_a eb_a vss {cwire}
Cw_eb_c eb_c vss {cwire}
Cw_eb_r eb_r vss {cwire}
Cw_eb eb vss {cwire}
Cw_ema ema vss {cwire}
Cw_ema_s ema_s vss {cwire}
Cw_emb emb vss {cwire}
Cw_emb_s emb_s vss {cwire}
Cw_early_x early_x vss {cwire}
Cw_pre_d0 pre_d0 vss {cwire}
Cw_pre_d1 pre_d1 vss {cwire}
Cw_pre_m pre_m vss {cwire}
Cw_pre_x pre_x vss {cwire}
Cw_late late vss {cwire}
Cw_early early vss {cwire}
.ends
