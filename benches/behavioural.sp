* behavioural stand-ins with the ip blocks' ports, for closing the loop before the transistors
* and for swapping one block at a time; never part of the ip or of a signoff run

.param beh_vt=0.35 beh_td=30p beh_cramp=10f beh_rinj=3.3k beh_gain=1
* clipped ramps, not tanh: a transmission line fed by an exponential tail keeps setting
* breakpoints on it and the time step collapses
.func hi(x) {min(max(0.5+20*(x-vdd/2), 0), 1)}
.func lo(x) {1-hi(x)}
.param beh_i0=20u beh_ilsb=2.6u beh_ifine=6.5u beh_tp=8p beh_reset=25p
.param beh_icp=40u beh_step=120u

.subckt ref_buffer ref_in ref refb vdd vss
Rref_out ref_ideal ref 200
Bref ref_ideal vss v = v(vdd)*hi(v(ref_in))
Rrefb_out refb_ideal refb 200
Brefb refb_ideal vss v = v(vdd)*lo(v(ref_in))
.ends

.subckt pulse_gen ref en pulse vdd vss
Bcopy refc vss v = v(vdd)*hi(v(ref))
* the second line's input terminates the first; a resistor here as well would reflect
Tbuffer refc vss early vss z0=1k td=20p
Tdelay early vss late vss z0=1k td={beh_tp}
Rterm late vss 1k
Rpulse_out pulse_ideal pulse 200
Bpulse pulse_ideal vss v = v(vdd)*hi(v(early))*lo(v(late))*hi(v(en))
Cpulse pulse vss 0.2f
.ends

* state cap charged toward vdd on a set edge and toward vss on a clear edge
.subckt edge_latch set clr q vdd vss
Bset setc vss v = v(vdd)*hi(v(set))
Tset setc vss setd vss z0=1k td=5p
Rset setd vss 1k
Bclr clrc vss v = v(vdd)*hi(v(clr))
Tclr clrc vss clrd vss z0=1k td=5p
Rclr clrd vss 1k
Bstate q vss i = -2m*((v(vdd)-v(q))*hi(v(set))*lo(v(setd))
+ - v(q)*hi(v(clr))*lo(v(clrd)))
Cstate q vss 1f
.ends

* set while the pulse is high, cleared while clr is high
.subckt pulse_latch pulse clr q vdd vss
Bstate q vss i = -2m*((v(vdd)-v(q))*hi(v(pulse)) - v(q)*hi(v(clr)))
Cstate q vss 1f
.ends

.subckt bias bias_en nbias icp vlow vmid vhigh vdd vss
Rnbias_out nbias_ideal nbias 200
Bnbias nbias_ideal vss v = 0.3*hi(v(bias_en))
Bicp icp vss i = 10u*hi(v(bias_en))
Vlow vlow vss 0.2
Vmid vmid vss 0.325
Vhigh vhigh vss 0.45
.ends

.subckt band_dac itune b0 b1 b2 b3 b4 nbias vdd vss
Bdac itune vss i = hi(v(nbias)+vdd/2-0.1)*(beh_i0 + beh_ilsb*(hi(v(b0)) + 2*hi(v(b1))
+ + 4*hi(v(b2)) + 8*hi(v(b3)) + 16*hi(v(b4))))
.ends

.subckt vtoi vctrl itune nbias vdd vss
Bvtoi itune vss i = hi(v(nbias)+vdd/2-0.1)*beh_ifine*min(max((v(vctrl)-0.2)/0.25, 0), 1.2)
.ends

* ramps, a set-reset state and injection on ramp_a; the tuning current is sensed at itune
.subckt ico itune inj bias_en outp outn vdd vss
Vsense itune sense 0
Bsense sense vss v = v(vdd)-0.35
Bchg_a vdd ramp_a i = -beh_gain*i(Vsense)*hi(v(state))
Bchg_b vdd ramp_b i = -beh_gain*i(Vsense)*lo(v(state))
Brst_a ramp_a vss i = v(ramp_a)*2m*lo(v(state))
Brst_b ramp_b vss i = v(ramp_b)*2m*hi(v(state))
Binj ramp_a vss i = v(ramp_a)/beh_rinj*hi(v(inj))
Cramp_a ramp_a vss {beh_cramp}
Cramp_b ramp_b vss {beh_cramp}
Bhit_a hit_a vss v = v(vdd)*hi(v(ramp_a)-beh_vt+vdd/2)
Bhit_b hit_b vss v = v(vdd)*hi(v(ramp_b)-beh_vt+vdd/2)
Thit_a hit_a vss hit_ad vss z0=1k td={beh_td}
Rhit_a hit_ad vss 1k
Thit_b hit_b vss hit_bd vss z0=1k td={beh_td}
Rhit_b hit_bd vss 1k
Bstate state vss i = -2m*((v(vdd)-v(state))*hi(v(hit_bd)) - v(state)*hi(v(hit_ad)))
Cstate state vss 1f
Routp_out outp_ideal outp 200
Boutp outp_ideal vss v = v(vdd)*hi(v(state))
Routn_out outn_ideal outn 200
Boutn outn_ideal vss v = v(vdd)*lo(v(state))
.ends

.subckt out_buffer in out vdd vss
Rout_out out_ideal out 200
Bout out_ideal vss v = v(vdd)*hi(v(in))
.ends

* master-slave toggle stages, then a two-flop /4 (johnson) or /3 counter picked by ratio16;
* digital models are avoided because their event queue stalls the analog time step
.subckt divider clk ratio16 divout div4 vdd vss
Bh_m h_m vss i = -2m*(v(vdd)*lo(v(h_s))-v(h_m))*lo(v(clk)+0.1)
Bh_s h_s vss i = -2m*(v(h_m)-v(h_s))*hi(v(clk)-0.1)
Bq_m q_m vss i = -2m*(v(vdd)*lo(v(q_s))-v(q_m))*lo(v(h_s)+0.1)
Bq_s q_s vss i = -2m*(v(q_m)-v(q_s))*hi(v(h_s)-0.1)
Bf_m f_m vss i = -2m*(v(vdd)*lo(v(s_s))*(1-hi(v(f_s))*lo(v(ratio16)))-v(f_m))*lo(v(q_s)+0.1)
Bf_s f_s vss i = -2m*(v(f_m)-v(f_s))*hi(v(q_s)-0.1)
Bs_m s_m vss i = -2m*(v(f_s)-v(s_m))*lo(v(q_s)+0.1)
Bs_s s_s vss i = -2m*(v(s_m)-v(s_s))*hi(v(q_s)-0.1)
Ch_m h_m vss 1f
Ch_s h_s vss 1f
Cq_m q_m vss 1f
Cq_s q_s vss 1f
Cf_m f_m vss 1f
Cf_s f_s vss 1f
Cs_m s_m vss 1f
Cs_s s_s vss 1f
* clock-to-output delay of the stages, so the retimer samples on the next edge
Bout outc vss v = v(vdd)*hi(v(s_s))
Tout outc vss outd vss z0=1k td=40p
Rout_term outd vss 1k
Bout_copy out_ideal vss v = v(vdd)*hi(v(outd))
Rout out_ideal divout 200
Bdiv4 div4_ideal vss v = v(vdd)*hi(v(q_s))
Rdiv4 div4_ideal div4 200
.ends

.subckt retimer clk d clr q vdd vss
Bclk clkc vss v = v(vdd)*hi(v(clk))
Tclk clkc vss clkd vss z0=1k td=5p
Rclk clkd vss 1k
Bsample hold vss i = -2m*((v(vdd)*hi(v(d))-v(hold))*hi(v(clk))*lo(v(clkd)) - v(hold)*hi(v(clr)))
Chold hold vss 1f
Bhold holdc vss v = v(vdd)*hi(v(hold))
Tq holdc vss q_ideal vss z0=1k td=12p
Rq q_ideal vss 1k
Bq q_out vss v = v(vdd)*hi(v(q_ideal))
Rq_out q_out q 200
.ends

.subckt replica_load pulse outc vdd vss
Cpulse pulse vss 0.2f
Coutc outc vss 0.5f
.ends

* up and dn set by their edges and cleared together after the reset delay
.subckt pfd ref_edge div_edge up upb dn dnb phase_ok vdd vss
Bref refc vss v = v(vdd)*hi(v(ref_edge))
Tref refc vss refd vss z0=1k td=5p
Rref refd vss 1k
Bdiv divc vss v = v(vdd)*hi(v(div_edge))
Tdiv divc vss divd vss z0=1k td=5p
Rdiv divd vss 1k
Band bothc vss v = v(vdd)*hi(v(up))*hi(v(dn))
Treset bothc vss bothd vss z0=1k td={beh_reset}
Rreset bothd vss 1k
Bup up vss i = -2m*((v(vdd)-v(up))*hi(v(ref_edge))*lo(v(refd)) - v(up)*hi(v(bothd)))
Bdn dn vss i = -2m*((v(vdd)-v(dn))*hi(v(div_edge))*lo(v(divd)) - v(dn)*hi(v(bothd)))
Cup up vss 1f
Cdn dn vss 1f
Rupb_out upb_ideal upb 200
Bupb upb_ideal vss v = v(vdd)*lo(v(up))
Rdnb_out dnb_ideal dnb 200
Bdnb dnb_ideal vss v = v(vdd)*lo(v(dn))
Rok_out phase_ok_ideal phase_ok 200
Bok phase_ok_ideal vss v = v(vdd)
.ends

.subckt charge_pump up upb dn dnb inj_en hold_low hold_mid hold_high icp vlow vmid vhigh vctrl vdd vss
* the bias current needs a diode-like load, or icp runs away
Ricp vdd icp 35k
Bpump vctrl vss i = -(beh_icp + beh_step*hi(v(inj_en)))*(hi(v(up)) - hi(v(dn)))
.ends
