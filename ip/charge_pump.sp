.subckt charge_pump up upb dn dnb inj_en hold_low hold_mid hold_high icp vlow vmid vhigh vctrl vdd vss

* mirrors from the bias current at icp
Npdiode icp icp vdd vdd pmos_lvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ unit: 4 fins at 10 ua
Npleg nleg icp vdd vdd pmos_lvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ unit copy into the nmos diode
Nndiode nleg nleg vss vss nmos_lvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ unit: 4 fins at 10 ua

* enables
Nrun_na run hold_low vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nor of the holds
Nrun_nm run hold_mid vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nor of the holds
Nrun_nb run hold_high vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nor of the holds
Nrun_pa run_m hold_low vdd vdd pmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ three in series: 2 fins each
Nrun_pm run_n hold_mid run_m vdd pmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ three in series
Nrun_pb run hold_high run_n vdd pmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ three in series
Nheld_n held run vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nheld_p held run vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nstepb_na stepb inj_en stepb_m vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nand: step only while running
Nstepb_nb stepb_m run vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nand
Nstepb_pa stepb inj_en vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nand
Nstepb_pb stepb run vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nand
Nstep_n step stepb vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nstep_p step stepb vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter

* source gates: connected to the mirrors while enabled, else off
Ngate_up_n icp run gate_up vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ pass
Ngate_up_p icp held gate_up vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ pass
Ngate_up_off gate_up run vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off while held
Ngate_ups_n icp step gate_ups vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ pass
Ngate_ups_p icp stepb gate_ups vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ pass
Ngate_ups_off gate_ups step vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off without injection
Ngate_dn_n nleg run gate_dn vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ pass
Ngate_dn_p nleg held gate_dn vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ pass
Ngate_dn_off gate_dn held vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off while held
Ngate_dns_n nleg step gate_dns vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ pass
Ngate_dns_p nleg stepb gate_dns vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ pass
Ngate_dns_off gate_dns stepb vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off without injection

* sources, always flowing and steered
Nsrc_up source_up gate_up vdd vdd pmos_lvt l=40n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 4 units: 40 ua
Nsrc_ups source_ups gate_ups vdd vdd pmos_lvt l=40n nfin=48 asej=34.992f adej=34.992f psej=2646n pdej=2646n $ 12 units: the 120 ua step
Nsrc_dn source_dn gate_dn vss vss nmos_lvt l=40n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 4 units: 40 ua
Nsrc_dns source_dns gate_dns vss vss nmos_lvt l=40n nfin=48 asej=34.992f adej=34.992f psej=2646n pdej=2646n $ 12 units: the 120 ua step

* steering pairs: to vctrl while pumping, to the dummy node otherwise
Nsteer_up vctrl upb source_up vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins: 30 mv at 40 ua
Nsteer_upd dummy up source_up vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ twin of the pumping switch
Nsteer_ups vctrl upb source_ups vdd pmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ 16 fins for the step
Nsteer_upsd dummy up source_ups vdd pmos_lvt l=20n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ twin of the pumping switch
Nsteer_dn vctrl dn source_dn vss nmos_lvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ 6 fins: 30 mv at 40 ua
Nsteer_dnd dummy dnb source_dn vss nmos_lvt l=20n nfin=6 asej=4.374f adej=4.374f psej=378n pdej=378n $ twin of the pumping switch
Nsteer_dns vctrl dn source_dns vss nmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ 12 fins for the step
Nsteer_dnsd dummy dnb source_dns vss nmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ twin of the pumping switch

* unity buffer holds the dummy node at vctrl, so a steered source sees no step in drain voltage
Nbuf_tail buffer_tail icp vdd vdd pmos_lvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ unit: 10 ua tail
Nbuf_in buffer_in dummy buffer_tail vdd pmos_slvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ slvt pair: works down to 0.2 v
Nbuf_fb buffer_out vctrl buffer_tail vdd pmos_slvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ slvt pair
Nbuf_ld buffer_in buffer_in vss vss nmos_lvt l=40n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ mirror load
Nbuf_lo buffer_out buffer_in vss vss nmos_lvt l=40n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ mirror load
Nbuf_out dummy buffer_out vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ output sink
Nbuf_src dummy icp vdd vdd pmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ output source, two units: short of dn minus up near the window top
Cdummy dummy vss {1p*cscale}

* clamps to the window ends and middle
Nlow_n vctrl hold_low vlow vss nmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins: few kohm on 16 pf
Nlow_p vctrl hold_lowb vlow vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins
Nlowb_n hold_lowb hold_low vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nlowb_p hold_lowb hold_low vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nhigh_n vctrl hold_high vhigh vss nmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins
Nhigh_p vctrl hold_highb vhigh vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins
Nhighb_n hold_highb hold_high vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nhighb_p hold_highb hold_high vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nmid_n vctrl hold_mid vmid vss nmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins, as the end clamps
Nmid_p vctrl hold_midb vmid vdd pmos_lvt l=20n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ 8 fins
Nmidb_n hold_midb hold_mid vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nmidb_p hold_midb hold_mid vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter

* wire loads
Cw_nleg nleg vss {cwire}
Cw_run run vss {cwire}
Cw_run_m run_m vss {cwire}
Cw_run_n run_n vss {cwire}
Cw_held held vss {cwire}
Cw_stepb stepb vss {cwire}
Cw_stepb_m stepb_m vss {cwire}
Cw_step step vss {cwire}
Cw_gate_up gate_up vss {cwire}
Cw_gate_ups gate_ups vss {cwire}
Cw_gate_dn gate_dn vss {cwire}
Cw_gate_dns gate_dns vss {cwire}
Cw_source_up source_up vss {cwire}
Cw_source_ups source_ups vss {cwire}
Cw_source_dn source_dn vss {cwire}
Cw_source_dns source_dns vss {cwire}
Cw_dummy dummy vss {cwire}
Cw_buffer_tail buffer_tail vss {cwire}
Cw_buffer_in buffer_in vss {cwire}
Cw_buffer_out buffer_out vss {cwire}
Cw_hold_lowb hold_lowb vss {cwire}
Cw_hold_highb hold_highb vss {cwire}
Cw_hold_midb hold_midb vss {cwire}
.ends
