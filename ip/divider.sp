.subckt divider clk ratio16 divout div4 vdd vss
Nh_pd h_a half vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ feedback input
Nh_pc h_x clk h_a vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock, 1 fin: keeps clk load small
Nh_nd h_x half vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ feedback input
Nh_py h_y clk vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ precharge
Nh_nx h_y h_x h_b vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ evaluate
Nh_ny h_b clk vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock foot
Nh_po half h_y vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output pull-up
Nh_nc half clk h_e vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock gate
Nh_no h_e h_y vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output pull-down; a toggle never holds, so no output glitch
Nh_pi clk2 half vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: next stage clock
Nh_ni clk2 half vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: next stage clock
Nq_pd q_a quarter vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ feedback input
Nq_pc q_x clk2 q_a vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Nq_nd q_x quarter vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ feedback input
Nq_py q_y clk2 vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ precharge
Nq_nx q_y q_x q_b vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ evaluate
Nq_ny q_b clk2 vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock foot
Nq_po quarter q_y vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output pull-up
Nq_nc quarter clk2 q_e vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ clock gate
Nq_no q_e q_y vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ output pull-down
Nq_pi clk4 quarter vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: next stage clock
Nq_ni clk4 quarter vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: next stage clock
Nt_p div4 quarter vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: flop clock pin plus wire
Nt_n div4 quarter vss vss nmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ 2 fins: flop clock pin plus wire
Nr_p ratio_b ratio16 vdd vdd pmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ static select
Nr_n ratio_b ratio16 vss vss nmos_rvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ static select
Ng_ps g_a second vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nor input
Ng_pf next first g_a vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ divide-by-3 term
Ng_pr next ratio_b g_a vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ divide-by-3 term
Ng_ns next second vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ nor input
Ng_nf next first g_n vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ divide-by-3 term
Ng_nr g_n ratio_b vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ divide-by-3 term
Nf_pd f_a next vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ data input
Nf_pc f_x clk4 f_a vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Nf_nd f_x next vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ data input
Nf_px f_c f_x vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nf_pk f_m clk4 f_c vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Nf_nx f_m f_x vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Nf_pm f_z f_m vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave input
Nf_nk f_z clk4 f_f vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Nf_nm f_f f_m vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave input
Nf_pz first f_z vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ output
Nf_nc first clk4 f_e vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock; master-slave, so a held output does not glitch
Nf_nz f_e f_z vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ output
Ns_pd s_a first vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ data input
Ns_pc s_x clk4 s_a vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Ns_nd s_x first vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ data input
Ns_px s_c s_x vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Ns_pk s_m clk4 s_c vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Ns_nx s_m s_x vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ master hold
Ns_pm s_z s_m vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave input
Ns_nk s_z clk4 s_f vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Ns_nm s_f s_m vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ slave input
Ns_pz second s_z vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ output
Ns_nc second clk4 s_e vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ clock
Ns_nz s_e s_z vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ output
No_pb divout_b second vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ output buffer
No_nb divout_b second vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ output buffer
No_p divout divout_b vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ drives retimer input
No_n divout divout_b vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ drives retimer input
Cw_h_a h_a vss {cwire}
Cw_h_x h_x vss {cwire}
Cw_h_y h_y vss {cwire}
Cw_h_b h_b vss {cwire}
Cw_h_e h_e vss {cwire}
Cw_half half vss {cwire}
Cw_clk2 clk2 vss {cwire}
Cw_q_a q_a vss {cwire}
Cw_q_x q_x vss {cwire}
Cw_q_y q_y vss {cwire}
Cw_q_b q_b vss {cwire}
Cw_q_e q_e vss {cwire}
Cw_quarter quarter vss {cwire}
Cw_clk4 clk4 vss {cwire}
Cw_ratio_b ratio_b vss {cwire}
Cw_g_a g_a vss {cwire}
Cw_g_n g_n vss {cwire}
Cw_next next vss {cwire}
Cw_f_a f_a vss {cwire}
Cw_f_x f_x vss {cwire}
Cw_f_c f_c vss {cwire}
Cw_f_m f_m vss {cwire}
Cw_f_z f_z vss {cwire}
Cw_f_f f_f vss {cwire}
Cw_f_e f_e vss {cwire}
Cw_first first vss {cwire}
Cw_s_a s_a vss {cwire}
Cw_s_x s_x vss {cwire}
Cw_s_c s_c vss {cwire}
Cw_s_m s_m vss {cwire}
Cw_s_z s_z vss {cwire}
Cw_s_f s_f vss {cwire}
Cw_s_e s_e vss {cwire}
Cw_second second vss {cwire}
Cw_divout_b divout_b vss {cwire}
.ends
