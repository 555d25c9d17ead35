.subckt tyrinjectclock ref_in clk_out div4 phase_ok b0 b1 b2 b3 b4 ratio16 inj_en bias_en
+ hold_low hold_mid hold_high vdd vss

* reference and injection
* one edge_latch sets both pulse generators, so the two paths share its delay and mismatch
xref_buffer ref_in ref refb vdd vss ref_buffer
xinj_latch ref refb inj_ref vdd vss edge_latch
xpulse_inj inj_ref inj_en inj vdd vss pulse_gen

* oscillator and tuning
xbias bias_en nbias icp vlow vmid vhigh vdd vss bias
xband_dac itune b0 b1 b2 b3 b4 nbias vdd vss band_dac
xvtoi vctrl itune nbias vdd vss vtoi
xico itune inj bias_en outp outn vdd vss ico
xout_buffer outp clk_out vdd vss out_buffer
xout_dummy outn outn_load vdd vss out_buffer

* divided path
xdivider outp ratio16 divout div4 vdd vss divider
xretimer outp divout vss div_retimed vdd vss retimer
xdiv_latch div_retimed refb div_edge vdd vss edge_latch

* reference replica path: a pulse_gen copy, then pulse_latch as the ramp start and the outp copy
* with outp's loads
xpulse_replica inj_ref vdd replica_pulse vdd vss pulse_gen
xreplica_outp replica_pulse refb replica_outp vdd vss pulse_latch
xreplica_load replica_pulse replica_outp vdd vss replica_load
xreplica_retimer replica_outp vdd refb replica_retimed vdd vss retimer
xref_latch replica_retimed refb ref_edge vdd vss edge_latch

* tracking loop
xpfd ref_edge div_edge up upb dn dnb phase_ok vdd vss pfd
xcharge_pump up upb dn dnb inj_en hold_low hold_mid hold_high icp vlow vmid vhigh vctrl vdd vss
+ charge_pump
xloop_filter vctrl vss loop_filter

* wire loads
Cw_ref ref vss {cwire}
Cw_refb refb vss {cwire}
Cw_inj_ref inj_ref vss {cwire}
Cw_inj inj vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_icp icp vss {cwire}
Cw_vlow vlow vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_vhigh vhigh vss {cwire}
Cw_itune itune vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
Cw_outn_load outn_load vss {cwire}
Cw_divout divout vss {cwire}
Cw_div_retimed div_retimed vss {cwire}
Cw_div_edge div_edge vss {cwire}
Cw_replica_pulse replica_pulse vss {cwire}
Cw_replica_outp replica_outp vss {cwire}
Cw_replica_retimed replica_retimed vss {cwire}
Cw_ref_edge ref_edge vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
.ends
