.subckt bias bias_en nbias icp vlow vmid vhigh vdd vss

* enable
Nenable_n disable bias_en vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter
Nenable_p disable bias_en vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ inverter

* reference tap, its own string so that clamp kicks on vlow stay out of the bias
Rreference_top vdd reference {15.625k*rscale}
Rreference_bottom reference reference_foot {6.25k*rscale}
Nreference_switch reference_foot bias_en vss vss nmos_lvt l=20n nfin=64 asej=46.66f adej=46.66f psej=3510n pdej=3510n $ foot switch, scaled with the string: off, the amplifier input rises and cuts its own path
Creference reference vss {0.32p*cscale}

* window ends and middle, ratiometric to vdd like the reference, so the v-to-i zero tracks vlow
Nwindow_switch window_top disable vdd vdd pmos_lvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ 16 fins: about 0.45 kohm, taken off the top resistor
Rwindow_top window_top vhigh {3.8k*rscale}
Rwindow_upper vhigh vmid {2.125k*rscale}
Rwindow_lower vmid vlow {2.125k*rscale}
Rwindow_bottom vlow vss {3.4k*rscale}

* current reference, I = vreference/Rset
* vreference is a fixed fraction of vdd, so every tuning current and the window scale together
* every part runs at sixteen times the current of one dac unit group, so that its white noise,
* relative to the current, is a sixteenth of what four replicas gave
Ntail_switch tail_top disable vdd vdd pmos_lvt l=20n nfin=16 asej=11.66f adej=11.66f psej=918n pdej=918n $ switch
Rtail tail_top tail {3.125k*rscale}
Namp_feedback amp_mirror feedback tail vdd pmos_lvt l=40n nfin=64 asej=46.66f adej=46.66f psej=3510n pdej=3510n $ input pair, 64 fins: low noise
Namp_reference pgate reference tail vdd pmos_lvt l=40n nfin=64 asej=46.66f adej=46.66f psej=3510n pdej=3510n $ input pair, 64 fins: low noise
Namp_diode amp_mirror amp_mirror vss vss nmos_lvt l=40n nfin=32 asej=23.33f adej=23.33f psej=1782n pdej=1782n $ load
Namp_load pgate amp_mirror vss vss nmos_lvt l=40n nfin=32 asej=23.33f adej=23.33f psej=1782n pdej=1782n $ load
Ccompensation pgate vdd {0.8p*cscale}
Npgate_off pgate bias_en vdd vdd pmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off: mirrors to vdd
Nset feedback pgate vdd vdd pmos_rvt l=40n nfin=256 asej=186.624f adej=186.624f psej=13878n pdej=13878n $ master
Rset feedback vss {284.375*rscale}

* nbias, sixteen diode-connected copies of four dac units each
* the capacitor and the replicas' conductance filter the bias noise above about 40 mhz and
* settle within the start-up wait
Nnbias_source nbias pgate vdd vdd pmos_rvt l=40n nfin=256 asej=186.624f adej=186.624f psej=13878n pdej=13878n $ matches master
Nreplica0 nbias nbias replica0 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica0 replica0 vss {2.375k*rscale}
Nreplica1 nbias nbias replica1 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica1 replica1 vss {2.375k*rscale}
Nreplica2 nbias nbias replica2 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica2 replica2 vss {2.375k*rscale}
Nreplica3 nbias nbias replica3 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica3 replica3 vss {2.375k*rscale}
Nreplica4 nbias nbias replica4 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica4 replica4 vss {2.375k*rscale}
Nreplica5 nbias nbias replica5 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica5 replica5 vss {2.375k*rscale}
Nreplica6 nbias nbias replica6 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica6 replica6 vss {2.375k*rscale}
Nreplica7 nbias nbias replica7 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica7 replica7 vss {2.375k*rscale}
Nreplica8 nbias nbias replica8 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica8 replica8 vss {2.375k*rscale}
Nreplica9 nbias nbias replica9 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica9 replica9 vss {2.375k*rscale}
Nreplica10 nbias nbias replica10 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica10 replica10 vss {2.375k*rscale}
Nreplica11 nbias nbias replica11 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica11 replica11 vss {2.375k*rscale}
Nreplica12 nbias nbias replica12 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica12 replica12 vss {2.375k*rscale}
Nreplica13 nbias nbias replica13 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica13 replica13 vss {2.375k*rscale}
Nreplica14 nbias nbias replica14 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica14 replica14 vss {2.375k*rscale}
Nreplica15 nbias nbias replica15 vss nmos_lvt l=40n nfin=128 asej=93.312f adej=93.312f psej=6966n pdej=6966n $ four dac units
Rreplica15 replica15 vss {2.375k*rscale}
Cnbias nbias vss {20p*cscale}
Nnbias_off nbias disable vss vss nmos_lvt l=20n nfin=1 asej=0.729f adej=0.729f psej=108n pdej=108n $ off: nbias to vss

* charge pump current, 10 ua from four quarter-size dac units
Nicp0 icp nbias icp0 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ quarter of a dac unit
Ricp0 icp0 vss {38k*rscale}
Nicp1 icp nbias icp1 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ quarter of a dac unit
Ricp1 icp1 vss {38k*rscale}
Nicp2 icp nbias icp2 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ quarter of a dac unit
Ricp2 icp2 vss {38k*rscale}
Nicp3 icp nbias icp3 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ quarter of a dac unit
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
Cw_replica4 replica4 vss {cwire}
Cw_replica5 replica5 vss {cwire}
Cw_replica6 replica6 vss {cwire}
Cw_replica7 replica7 vss {cwire}
Cw_replica8 replica8 vss {cwire}
Cw_replica9 replica9 vss {cwire}
Cw_replica10 replica10 vss {cwire}
Cw_replica11 replica11 vss {cwire}
Cw_replica12 replica12 vss {cwire}
Cw_replica13 replica13 vss {cwire}
Cw_replica14 replica14 vss {cwire}
Cw_replica15 replica15 vss {cwire}
Cw_icp0 icp0 vss {cwire}
Cw_icp1 icp1 vss {cwire}
Cw_icp2 icp2 vss {cwire}
Cw_icp3 icp3 vss {cwire}
.ends
