.subckt bias bias_en nbias icp vlow vmid vhigh vdd vss

* enable
Nenable_n disable bias_en vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nenable_p disable bias_en vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter

* reference tap, its own string so that clamp kicks on vlow stay out of the bias
Rreference_top vdd reference {250k*rscale}
Rreference_bottom reference reference_foot {100k*rscale}
Nreference_switch reference_foot bias_en vss vss nmos_lvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ foot switch: off, the amplifier input rises and cuts its own path
Creference reference vss {20f*cscale}

* window ends and middle, ratiometric to vdd like the reference, so the v-to-i zero tracks vlow
Nwindow_switch window_top disable vdd vdd pmos_lvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: about 0.45 kohm, taken off the top resistor
Rwindow_top window_top vhigh {3.8k*rscale}
Rwindow_upper vhigh vmid {2.125k*rscale}
Rwindow_lower vmid vlow {2.125k*rscale}
Rwindow_bottom vlow vss {3.4k*rscale}

* current reference, I = vreference/Rset
* vreference is a fixed fraction of vdd, so every tuning current and the window scale together
Ntail_switch tail_top disable vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ switch
Rtail tail_top tail {50k*rscale}
Namp_feedback amp_mirror feedback tail vdd pmos_lvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ input pair
Namp_reference pgate reference tail vdd pmos_lvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ input pair
Namp_diode amp_mirror amp_mirror vss vss nmos_lvt l=40n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ load
Namp_load pgate amp_mirror vss vss nmos_lvt l=40n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n $ load
Ccompensation pgate vdd {0.15p*cscale}
Npgate_off pgate bias_en vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off: mirrors to vdd
Nset feedback pgate vdd vdd pmos_rvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ master
Rset feedback vss {18.2k*rscale}

* nbias, four diode-connected copies of the dac unit
Nnbias_source nbias pgate vdd vdd pmos_rvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ matches master
Nreplica0 nbias nbias replica0 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rreplica0 replica0 vss {38k*rscale}
Nreplica1 nbias nbias replica1 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rreplica1 replica1 vss {38k*rscale}
Nreplica2 nbias nbias replica2 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rreplica2 replica2 vss {38k*rscale}
Nreplica3 nbias nbias replica3 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rreplica3 replica3 vss {38k*rscale}
Nnbias_off nbias disable vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off: nbias to vss

* charge pump current, four dac units
Nicp0 icp nbias icp0 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Ricp0 icp0 vss {38k*rscale}
Nicp1 icp nbias icp1 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Ricp1 icp1 vss {38k*rscale}
Nicp2 icp nbias icp2 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Ricp2 icp2 vss {38k*rscale}
Nicp3 icp nbias icp3 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Ricp3 icp3 vss {38k*rscale}

* wire loads
Cw_disable disable vss {cwire}
Cw_reference_foot reference_foot vss {cwire}
Cw_reference reference vss {cwire}
Cw_window_top window_top vss {cwire}
Cw_tail_top tail_top vss {cwire}
Cw_tail tail vss {cwire}
Cw_amp_mirror amp_mirror vss {cwire}
Cw_pgate pgate vss {cwire}
Cw_feedback feedback vss {cwire}
Cw_replica0 replica0 vss {cwire}
Cw_replica1 replica1 vss {cwire}
Cw_replica2 replica2 vss {cwire}
Cw_replica3 replica3 vss {cwire}
Cw_icp0 icp0 vss {cwire}
Cw_icp1 icp1 vss {cwire}
Cw_icp2 icp2 vss {cwire}
Cw_icp3 icp3 vss {cwire}
.ends
