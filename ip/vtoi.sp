.subckt vtoi vctrl itune nbias vdd vss

* mid-window reference, eight dac units below vdd, so it scales with vdd like vlow and vhigh
* eight units into a quarter of the resistance settle four times faster than two, with a
* quarter of the noise power
Rmiddle vdd middle {4k*rscale}
Cmiddle middle vdd {0.8p*cscale}
Nmiddle0 middle nbias middle0 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rmiddle0 middle0 vss {9.5k*rscale}
Nmiddle1 middle nbias middle1 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rmiddle1 middle1 vss {9.5k*rscale}
Nmiddle2 middle nbias middle2 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rmiddle2 middle2 vss {9.5k*rscale}
Nmiddle3 middle nbias middle3 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rmiddle3 middle3 vss {9.5k*rscale}
Nmiddle4 middle nbias middle4 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rmiddle4 middle4 vss {9.5k*rscale}
Nmiddle5 middle nbias middle5 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rmiddle5 middle5 vss {9.5k*rscale}
Nmiddle6 middle nbias middle6 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rmiddle6 middle6 vss {9.5k*rscale}
Nmiddle7 middle nbias middle7 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rmiddle7 middle7 vss {9.5k*rscale}

* tail, four dac units
Ntail0 tail_gate nbias tail0 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rtail0 tail0 vss {9.5k*rscale}
Ntail1 tail_gate nbias tail1 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rtail1 tail1 vss {9.5k*rscale}
Ntail2 tail_gate nbias tail2 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rtail2 tail2 vss {9.5k*rscale}
Ntail3 tail_gate nbias tail3 vss nmos_lvt l=40n nfin=32 asej=23.328f adej=23.328f psej=1782n pdej=1782n $ dac unit copy
Rtail3 tail3 vss {9.5k*rscale}
Ntail_diode tail_gate tail_gate vdd vdd pmos_lvt l=40n nfin=48 asej=34.992f adej=34.992f psej=2646n pdej=2646n $ mirror
Ntail tail tail_gate vdd vdd pmos_lvt l=40n nfin=48 asej=34.992f adej=34.992f psej=2646n pdej=2646n $ 48 fins: stays saturated at the window top

* degenerated pmos pair, switching fully across the window
* pmos because an nmos gate at 0.20 v leaves no room for the tail at any corner
Ninput vss vctrl input_source vdd pmos_slvt l=40n nfin=96 asej=69.984f adej=69.984f psej=5238n pdej=5238n $ 96 fins: weak inversion, tail headroom
Nreference output_diode middle reference_source vdd pmos_slvt l=40n nfin=96 asej=69.984f adej=69.984f psej=5238n pdej=5238n $ matches input
Rinput tail input_source {2k*rscale}
Rreference tail reference_source {2k*rscale}

* output
Noutput_diode output_diode output_diode vss vss nmos_lvt l=40n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ mirror
Noutput itune output_diode vss vss nmos_lvt l=40n nfin=16 asej=11.664f adej=11.664f psej=918n pdej=918n $ mirror

* wire loads
Cw_middle middle vss {cwire}
Cw_middle0 middle0 vss {cwire}
Cw_middle1 middle1 vss {cwire}
Cw_middle2 middle2 vss {cwire}
Cw_middle3 middle3 vss {cwire}
Cw_middle4 middle4 vss {cwire}
Cw_middle5 middle5 vss {cwire}
Cw_middle6 middle6 vss {cwire}
Cw_middle7 middle7 vss {cwire}
Cw_tail0 tail0 vss {cwire}
Cw_tail1 tail1 vss {cwire}
Cw_tail2 tail2 vss {cwire}
Cw_tail3 tail3 vss {cwire}
Cw_tail_gate tail_gate vss {cwire}
Cw_tail tail vss {cwire}
Cw_input_source input_source vss {cwire}
Cw_reference_source reference_source vss {cwire}
Cw_output_diode output_diode vss {cwire}
.ends
