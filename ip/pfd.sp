.subckt pfd ref_edge div_edge up upb dn dnb phase_ok vdd vss
Nrefa_n ref_b ref_edge vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input buffer
Nrefa_p ref_b ref_edge vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ input buffer
Nreff_n ref_f ref_b vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ fast edge into the set stack
Nreff_p ref_f ref_b vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ fast edge into the set stack
Nrefw0_n ref_w0 ref_b vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Nrefw0_p ref_w0 ref_b vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Nrefw1_n ref_w ref_w0 vss vss nmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Nrefw1_p ref_w ref_w0 vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ set window
Nrefs_n ref_sb ref_edge vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
Nrefs_p ref_sb ref_edge vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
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
Ndivs_n div_sb div_edge vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
Ndivs_p div_sb div_edge vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
Ndivs2_n div_s div_sb vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
Ndivs2_p div_s div_sb vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ sampler buffer
Nust_a u_qb ref_f u_m vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ sets on the rising edge
Nust_b u_m ref_w vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ open for the set window only
Nurs u_qb rstb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: beats the keeper
Nuq_n u_q u_qb vss vss nmos_lvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ latch output
Nuq_p u_q u_qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ latch output
Nuk_n u_qb u_q vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ keeper
Nuk_p u_qb u_q vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: weak, set overrides it
Ndst_a d_qb div_f d_m vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ sets on the rising edge
Ndst_b d_m div_w vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ open for the set window only
Ndrs d_qb rstb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: beats the keeper
Ndq_n d_q d_qb vss vss nmos_lvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ latch output
Ndq_p d_q d_qb vdd vdd pmos_lvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ latch output
Ndk_n d_qb d_q vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ keeper
Ndk_p d_qb d_q vdd vdd pmos_lvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 40 nm: weak, set overrides it
Nrsn_na rst_0 u_q rsn_m vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ both set
Nrsn_nb rsn_m d_q vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ both set
Nrsn_pa rst_0 u_q vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ both set
Nrsn_pb rst_0 d_q vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ both set
Nrsd0_n rst_1 rst_0 vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ reset delay
Nrsd0_p rst_1 rst_0 vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ reset delay
Nrsd1_n rstb rst_1 vss vss nmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ reset delay
Nrsd1_p rstb rst_1 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ reset delay
Nupo_n upb u_q vss vss nmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins: drives the up switches
Nupo_p upb u_q vdd vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins: drives the up switches
Nupd_n up upb vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ from upb: pump on before dummy off
Nupd_p up upb vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ from upb: pump on before dummy off
Ndnt_n d_qb vdd dn_x vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ non-inverting stage
Ndnt_p d_qb vss dn_x vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ non-inverting stage
Ndno_n dn dn_x vss vss nmos_lvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ 6 fins: late dn fall, evens the up and dn charge
Ndno_p dn dn_x vdd vdd pmos_lvt l=20n nfin=10 asej=7.29f adej=7.29f psej=594n pdej=594n $ 10 fins: early dn rise, evens the up and dn charge
Ndnd_n dnb dn vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ from dn: pump on before dummy off
Ndnd_p dnb dn vdd vdd pmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ from dn: pump on before dummy off
Nlrcd_n lrc_a ref_sb vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: the resistor sets the delay
Nlrcd_p lrc_a ref_sb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: the resistor sets the delay
Rlrc lrc_a lrc_c {30k*rscale}
Clrc lrc_c vss {3.55f*cscale}
Nlrcr_n lrc_r lrc_c vss vss nmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rc delay readout
Nlrcr_p lrc_r lrc_c vdd vdd pmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rc delay readout
Nlrco_n ck_late lrc_r vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rc delay readout
Nlrco_p ck_late lrc_r vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rc delay readout
Nlch0_n lch_0 div_sb vss vss nmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nlch0_p lch_0 div_sb vdd vdd pmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nlch1_n lch_1 lch_0 vss vss nmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nlch1_p lch_1 lch_0 vdd vdd pmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nlch2_n lch_2 lch_1 vss vss nmos_rvt l=60n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 60 nm: the chain's bulk delay
Nlch2_p lch_2 lch_1 vdd vdd pmos_rvt l=60n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 60 nm: the chain's bulk delay
Nlch3_n lch_3 lch_2 vss vss nmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nlch3_p lch_3 lch_2 vdd vdd pmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nlch4_n d_late lch_3 vss vss nmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nlch4_p d_late lch_3 vdd vdd pmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nercd_n erc_a div_sb vss vss nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: the resistor sets the delay
Nercd_p erc_a div_sb vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ 4 fins: the resistor sets the delay
Rerc erc_a erc_c {30k*rscale}
Cerc erc_c vss {3.55f*cscale}
Nercr_n erc_r erc_c vss vss nmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rc delay readout
Nercr_p erc_r erc_c vdd vdd pmos_slvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rc delay readout
Nerco_n ck_early erc_r vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rc delay readout
Nerco_p ck_early erc_r vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rc delay readout
Nech0_n ech_0 ref_sb vss vss nmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nech0_p ech_0 ref_sb vdd vdd pmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nech1_n ech_1 ech_0 vss vss nmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nech1_p ech_1 ech_0 vdd vdd pmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nech2_n ech_2 ech_1 vss vss nmos_rvt l=60n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 60 nm: the chain's bulk delay
Nech2_p ech_2 ech_1 vdd vdd pmos_rvt l=60n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ 60 nm: the chain's bulk delay
Nech3_n ech_3 ech_2 vss vss nmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nech3_p ech_3 ech_2 vdd vdd pmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nech4_n d_early ech_3 vss vss nmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nech4_p d_early ech_3 vdd vdd pmos_rvt l=40n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ rvt: slows more than the rc at ss
Nflci_n fl_cb ck_late vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nflci_p fl_cb ck_late vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nflcd_n fl_cd fl_cb vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nflcd_p fl_cd fl_cb vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nflmt_n d_late fl_cb fl_m1 vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ late side, master
Nflmt_p d_late fl_cd fl_m1 vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ late side, master
Nflmi_n fl_m2 fl_m1 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ late sample, master
Nflmi_p fl_m2 fl_m1 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ late sample, master
Nflmf_pa fl_mp fl_m2 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nflmf_pb fl_m1 fl_cb fl_mp vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nflmf_na fl_m1 fl_cd fl_mn vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nflmf_nb fl_mn fl_m2 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nflst_n fl_m2 fl_cd fl_s1 vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ late side, slave
Nflst_p fl_m2 fl_cb fl_s1 vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ late side, slave
Nflsi_n late fl_s1 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ late side, slave
Nflsi_p late fl_s1 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ late side, slave
Nflsf_pa fl_sp late vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nflsf_pb fl_s1 fl_cd fl_sp vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nflsf_na fl_s1 fl_cb fl_sn vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nflsf_nb fl_sn late vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nfeci_n fe_cb ck_early vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nfeci_p fe_cb ck_early vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nfecd_n fe_cd fe_cb vss vss nmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nfecd_p fe_cd fe_cb vdd vdd pmos_slvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: sharp master close
Nfemt_n d_early fe_cb fe_m1 vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ early side, master
Nfemt_p d_early fe_cd fe_m1 vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ early side, master
Nfemi_n fe_m2 fe_m1 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ early sample, master
Nfemi_p fe_m2 fe_m1 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ early sample, master
Nfemf_pa fe_mp fe_m2 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nfemf_pb fe_m1 fe_cb fe_mp vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nfemf_na fe_m1 fe_cd fe_mn vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nfemf_nb fe_mn fe_m2 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nfest_n fe_m2 fe_cd fe_s1 vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ early side, slave
Nfest_p fe_m2 fe_cb fe_s1 vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ early side, slave
Nfesi_n early fe_s1 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ early side, slave
Nfesi_p early fe_s1 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ early side, slave
Nfesf_pa fe_sp early vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nfesf_pb fe_s1 fe_cd fe_sp vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nfesf_na fe_s1 fe_cb fe_sn vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
Nfesf_nb fe_sn early vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave hold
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
Nfomi_p fo_m2 fo_m1 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ held, master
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
Cw_rst_0 rst_0 vss {cwire}
Cw_rst_1 rst_1 vss {cwire}
Cw_rsn_m rsn_m vss {cwire}
Cw_rstb rstb vss {cwire}
Cw_dn_x dn_x vss {cwire}
Cw_fl_cb fl_cb vss {cwire}
Cw_fl_cd fl_cd vss {cwire}
Cw_fl_m1 fl_m1 vss {cwire}
Cw_fl_m2 fl_m2 vss {cwire}
Cw_fl_mp fl_mp vss {cwire}
Cw_fl_mn fl_mn vss {cwire}
Cw_fl_s1 fl_s1 vss {cwire}
Cw_fl_sp fl_sp vss {cwire}
Cw_fl_sn fl_sn vss {cwire}
Cw_late late vss {cwire}
Cw_fe_cb fe_cb vss {cwire}
Cw_fe_cd fe_cd vss {cwire}
Cw_fe_m1 fe_m1 vss {cwire}
Cw_fe_m2 fe_m2 vss {cwire}
Cw_fe_mp fe_mp vss {cwire}
Cw_fe_mn fe_mn vss {cwire}
Cw_fe_s1 fe_s1 vss {cwire}
Cw_fe_sp fe_sp vss {cwire}
Cw_fe_sn fe_sn vss {cwire}
Cw_early early vss {cwire}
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
Cw_lrc_a lrc_a vss {cwire}
Cw_lrc_c lrc_c vss {cwire}
Cw_lrc_r lrc_r vss {cwire}
Cw_ck_late ck_late vss {cwire}
Cw_lch_0 lch_0 vss {cwire}
Cw_lch_1 lch_1 vss {cwire}
Cw_lch_2 lch_2 vss {cwire}
Cw_lch_3 lch_3 vss {cwire}
Cw_d_late d_late vss {cwire}
Cw_erc_a erc_a vss {cwire}
Cw_erc_c erc_c vss {cwire}
Cw_erc_r erc_r vss {cwire}
Cw_ck_early ck_early vss {cwire}
Cw_ech_0 ech_0 vss {cwire}
Cw_ech_1 ech_1 vss {cwire}
Cw_ech_2 ech_2 vss {cwire}
Cw_ech_3 ech_3 vss {cwire}
Cw_d_early d_early vss {cwire}
.ends
