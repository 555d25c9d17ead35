.subckt replica_load pulse outc vdd vss
Ninject ramp pulse vss vss nmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ copy of the ico injection nmos
Cramp ramp vss {52f*cscale}
Nbuf_n buf outc vss vss nmos_rvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ copy of the out_buffer input
Nbuf_p buf outc vdd vdd pmos_rvt l=20n nfin=3 asej=2.187f adej=2.187f psej=216n pdej=216n $ copy of the out_buffer input
Nclk_pc clk_x outc clk_a vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ divider clock gate
Nclk_pa clk_a vss vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ on, as the divider's data input
Nclk_py clk_y outc vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ divider precharge
Nclk_ny clk_y outc clk_b vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ divider clock foot
Nclk_nb clk_b vdd vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ on, as the divider's data input
Nclk_nc clk_x outc clk_e vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ divider clock gate
Nclk_ne clk_e vss vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off, as the divider's output device
* lock point trim: delays the replica edge so that the pulse lands on the rising part of d(t_phi)
Ctrim outc vss {0.5f*cscale}
Cw_ramp ramp vss {cwire}
Cw_buf buf vss {cwire}
Cw_clk_x clk_x vss {cwire}
Cw_clk_a clk_a vss {cwire}
Cw_clk_y clk_y vss {cwire}
Cw_clk_b clk_b vss {cwire}
Cw_clk_e clk_e vss {cwire}
.ends
