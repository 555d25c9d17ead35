* pulse_gen, edge_latch, pulse_latch and replica_load: pulse width and shape, enable gating, the replica's set-to-q delay from its pulse, and edge_latch's from a full edge
.include ../ip/pulse_gen.sp
.include ../ip/edge_latch.sp
.include ../ip/pulse_latch.sp
.include ../ip/replica_load.sp
.param tref=4n t0=1n
.csparam supply={vdd}
.csparam period={tref}
.csparam start={t0}
.options method=trap

vdd vdd 0 {vdd}

* reference, 250 mhz, through kit inverters
vref rin 0 pulse(0 {vdd} {t0} 40p 40p {tref/2-40p} {tref})
xr1 0 vdd rin rinb INVx1_ASAP7_75t_R
xr2 0 vdd rinb ref INVx4_ASAP7_75t_R
xr3 0 vdd ref refb INVx2_ASAP7_75t_R

* enable: off just after the second reference edge (inside the pulse), on again just after the fourth
ven ein 0 pwl(0 {vdd} {t0+tref+50p} {vdd} {t0+tref+70p} 0 {t0+3*tref+50p} 0 {t0+3*tref+70p} {vdd})
xe1 0 vdd ein einb INVx1_ASAP7_75t_R
xe2 0 vdd einb en INVx1_ASAP7_75t_R

* injection pulse into a copy of the oscillator's injection gate plus 1 ff of wire
xinj ref en inj vdd 0 pulse_gen
xinj_load inj outc_inj vdd 0 replica_load
cinj inj 0 {1f*cscale}
xoutc_inj 0 vdd vdd outc_inj INVx1_ASAP7_75t_R

* replica path as at the top level: edge_latch into the pulse_gen copy, pulse_latch onto the outp copy
xrep_latch ref refb rref vdd 0 edge_latch
cw_rref rref 0 {cwire}
xrep rref vdd rpulse vdd 0 pulse_gen
xlatch_p rpulse refb qp vdd 0 pulse_latch
xrep_load rpulse qp vdd 0 replica_load
cw_rpulse rpulse 0 {cwire}
xff_p 0 vdd qp dp qnp DFFHQNx1_ASAP7_75t_R
xdp 0 vdd qnp dp INVx1_ASAP7_75t_R

* full edge from kit cells, timed to arrive with the pulse, into an equally loaded edge_latch
vedge sin 0 pulse(0 {vdd} {t0+10p} 40p 40p {tref/2-40p} {tref})
xs1 0 vdd sin sinb INVx1_ASAP7_75t_R
xs2 0 vdd sinb edge INVx4_ASAP7_75t_R
cw_edge edge 0 {cwire}
xlatch_e edge refb qe vdd 0 edge_latch
xedge_load 0 qe vdd 0 replica_load
xff_e 0 vdd qe de qne DFFHQNx1_ASAP7_75t_R
xde 0 vdd qne de INVx1_ASAP7_75t_R

* stored states at the start: both edge latches cleared, both flops with qn high. Without them the
* operating point at ss and -40 C does not converge.
.ic v(xrep_latch.qb)={vdd} v(xlatch_e.qb)={vdd} v(qnp)={vdd} v(qne)={vdd}

.tran 0.5p {t0+4*tref-0.5n} 0 0.5p

.control
run
let half = supply/2
let lo = 0.1*supply
let hi = 0.9*supply
let a2 = start+2*period-0.1n
let b2 = start+2*period+0.3n
let a3 = start+3*period-0.1n
let b3 = start+3*period+0.3n
let al = start+1.5*period+0.2n
let bl = start+2*period-0.05n
let ah = start+period+0.2n
let bh = start+1.5*period-0.05n
* first cycle, enabled: width, shape, delay
meas tran w0 trig v(inj) val=$&half rise=1 targ v(inj) val=$&half fall=1
meas tran pk0 max v(inj) from=1n to=1.2n
meas tran tr0 trig v(inj) val=$&lo rise=1 targ v(inj) val=$&hi rise=1
meas tran tf0 trig v(inj) val=$&hi fall=1 targ v(inj) val=$&lo fall=1
meas tran rr0 trig v(ref) val=$&lo rise=1 targ v(ref) val=$&hi rise=1
meas tran dl0 trig v(ref) val=$&half rise=1 targ v(inj) val=$&half rise=1
* second cycle: enable drops inside the pulse, the pulse must be whole
meas tran w1 trig v(inj) val=$&half rise=2 targ v(inj) val=$&half fall=2
* third cycle: disabled, no pulse
meas tran pk2 max v(inj) from=$&a2 to=$&b2
* fourth cycle: enable rises after the edge, so still no pulse
meas tran pk3 max v(inj) from=$&a3 to=$&b3
* edge_latch, second cycle (settled), from the pulse and from the full edge
meas tran sp when v(rpulse)=$&half rise=2
meas tran se when v(edge)=$&half rise=2
meas tran qps when v(qp)=$&half rise=1 td=$&sp
meas tran qes when v(qe)=$&half rise=1 td=$&se
let dp = qps-sp
let de = qes-se
meas tran enr when v(ref)=$&half rise=2
meas tran enf when v(en)=$&half fall=1
let enlate = (enf-enr)*1e12
meas tran wr trig v(rpulse) val=$&half rise=2 targ v(rpulse) val=$&half fall=2
meas tran er trig v(edge) val=$&lo rise=2 targ v(edge) val=$&hi rise=2
meas tran qr trig v(qp) val=$&lo rise=2 targ v(qp) val=$&hi rise=2
* the replica's clear, from the falling reference edge after the settled set
meas tran rbr when v(refb)=$&half rise=1 td=$&ah
meas tran qpf when v(qp)=$&half fall=1 td=$&ah
let dc = qpf-rbr
meas tran qplow min v(qp) from=$&al to=$&bl
meas tran qphigh min v(qp) from=$&ah to=$&bh
let width = w0*1e12
let peak = pk0/supply*100
let rise = tr0*1e12
let fall = tf0*1e12
let refedge = rr0*1e12
let latency = dl0*1e12
let cut = abs(w1-w0)*1e12
let off = max(pk2,pk3)*1000
let lpulse = dp*1e12
let ledge = de*1e12
let rwidth = wr*1e12
let eedge = er*1e12
let qedge = qr*1e12
let lclear = dc*1e12
let qswing = (qphigh-qplow)/supply*100
echo "pulse_width_ps = $&width"
echo "pulse_peak_pct = $&peak"
echo "pulse_rise_ps = $&rise"
echo "pulse_fall_ps = $&fall"
echo "pulse_latency_ps = $&latency"
echo "ref_edge_ps = $&refedge"
echo "pulse_cut_ps = $&cut"
echo "enable_after_ref_ps = $&enlate"
echo "pulse_off_mv = $&off"
echo "replica_pulse_width_ps = $&rwidth"
echo "replica_set_ps = $&lpulse"
echo "latch_set_edge_ps = $&ledge"
echo "latch_edge_rise_ps = $&eedge"
echo "latch_q_rise_ps = $&qedge"
echo "latch_clear_ps = $&lclear"
echo "latch_swing_pct = $&qswing"
.endc
.end
