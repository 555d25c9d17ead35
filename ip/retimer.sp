.subckt retimer clk d clr q vdd vss
Nm_pd m_a d vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ data input
Nm_pc m_x clk m_a vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock, 1 fin: keeps clk load small
Nm_nd m_x d vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ data input
Nm_px m_c m_x vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nm_pk m_q clk m_c vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Nm_nx m_q m_x vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Ns_pm s_z m_q vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave input
Ns_nk s_z clk s_c vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ clock, 2 fins: sets clk-to-q
Ns_nm s_c m_q s_d vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ slave input
Ns_nr s_d clr_b vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ on in both uses; cut during clear
Ns_pz q s_z vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: drives latch set input
Ns_nc q clk s_e vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Ns_nz s_e s_z vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ output pull-down
Nk_pi clr_b clr vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clear inverter
Nk_ni clr_b clr vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clear inverter
Nk_pz s_z clr_b vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clear turns output pull-up off
Nk_nq q clr vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clear pulls q low
Cw_m_a m_a vss {cwire}
Cw_m_x m_x vss {cwire}
Cw_m_c m_c vss {cwire}
Cw_m_q m_q vss {cwire}
Cw_s_z s_z vss {cwire}
Cw_s_c s_c vss {cwire}
Cw_s_d s_d vss {cwire}
Cw_s_e s_e vss {cwire}
Cw_clr_b clr_b vss {cwire}
.ends
