.subckt vtoi vctrl itune nbias vdd vss

* mid-window reference, eight dac units below vdd, so it scales with vdd like vlow and vhigh
* eight units into a quarter of the resistance settle four times faster than two, with a
* quarter of the noise power
Rmiddle vdd middle {16k*rscale}
Cmiddle middle vdd {0.2p*cscale}
Nmiddle0 middle nbias middle0 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rmiddle0 middle0 vss {38k*rscale}
Nmiddle1 middle nbias middle1 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rmiddle1 middle1 vss {38k*rscale}
Nmiddle2 middle nbias middle2 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rmiddle2 middle2 vss {38k*rscale}
Nmiddle3 middle nbias middle3 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rmiddle3 middle3 vss {38k*rscale}
Nmiddle4 middle nbias middle4 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rmiddle4 middle4 vss {38k*rscale}
Nmiddle5 middle nbias middle5 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rmiddle5 middle5 vss {38k*rscale}
Nmiddle6 middle nbias middle6 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rmiddle6 middle6 vss {38k*rscale}
Nmiddle7 middle nbias middle7 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rmiddle7 middle7 vss {38k*rscale}

* tail, four dac units
Ntail0 tail_gate nbias tail0 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rtail0 tail0 vss {38k*rscale}
Ntail1 tail_gate nbias tail1 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rtail1 tail1 vss {38k*rscale}
Ntail2 tail_gate nbias tail2 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rtail2 tail2 vss {38k*rscale}
Ntail3 tail_gate nbias tail3 vss nmos_lvt l=40n nfin=8 asej=5.832f adej=5.832f psej=486n pdej=486n $ dac unit copy
Rtail3 tail3 vss {38k*rscale}
Ntail_diode tail_gate tail_gate vdd vdd pmos_lvt l=40n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ mirror
Ntail tail tail_gate vdd vdd pmos_lvt l=40n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n $ 12 fins: stays saturated at the window top

* degenerated pmos pair, switching fully across the window
* pmos because an nmos gate at 0.20 v leaves no room for the tail at any corner
Ninput vss vctrl input_source vdd pmos_slvt l=40n nfin=24 asej=17.5f adej=17.5f psej=1350n pdej=1350n $ 24 fins: weak inversion, tail headroom
Nreference output_diode middle reference_source vdd pmos_slvt l=40n nfin=24 asej=17.5f adej=17.5f psej=1350n pdej=1350n $ matches input
Rinput tail input_source {8k*rscale}
Rreference tail reference_source {8k*rscale}

* output
Noutput_diode output_diode output_diode vss vss nmos_lvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ mirror
Noutput itune output_diode vss vss nmos_lvt l=40n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n $ mirror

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
