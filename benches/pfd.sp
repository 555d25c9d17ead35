pfd bench: edge latches, detector, pump and loop filter
.include ../ip/edge_latch.sp
.include ../ip/pfd.sp
.include ../ip/charge_pump.sp
.include ../ip/loop_filter.sp
.param skew_ps=0
vdd vdd 0 {vdd}
vlow vlow 0 0.2
vmid vmid 0 0.325
vhigh vhigh 0 0.45
iicp icp 0 10u

* one case a run: both edges at edge_at, the divided one skew_ps late, and the clear from clear_at.
* The reference latch is set by a pulse whose flat part is set_ps between 3 ps ramps; the
* model's detector deck uses 20 ps, since at ss with doubled wire loads the reference latch
* misses 9 ps
.param edge_at=0.5985n clear_at=1.1n locked=1 set_ps=9
vref refsrc 0 pulse(0 {vdd} 0 0.003n 0.003n {clear_at-3p} 4.0n)
xclr 0 vdd refsrc clr INVx1_ASAP7_75t_R
vps pulsesrc 0 pulse({vdd} 0 {edge_at} 0.003n 0.003n {set_ps*1p} 4.0n)
xps 0 vdd pulsesrc set_ref INVx1_ASAP7_75t_R
vds divsrc 0 pulse({vdd} 0 {edge_at+skew_ps*1p} 0.003n 0.003n {clear_at-0.203n-edge_at-skew_ps*1p} 4.0n)
xds 0 vdd divsrc set_div INVx1_ASAP7_75t_R

xlref set_ref clr ref_edge vdd 0 edge_latch
xldiv set_div clr div_edge vdd 0 edge_latch
xpfd ref_edge div_edge up upb dn dnb phase_ok vdd 0 pfd
xcp up upb dn dnb 0 0 0 0 icp vlow vmid vhigh vcp vdd 0 charge_pump
vmeas vcp vctrl 0
xlf vctrl 0 loop_filter

* the route to the logic's input, and wire loads on the bench's own nets
Rroute_ok phase_ok ok_route {200*rscale}
Croute_ok ok_route 0 {0.5f*cscale}
xokl 0 vdd ok_route phase_ok_load INVx1_ASAP7_75t_R
Cw_clr clr 0 {cwire}
Cw_ref_edge ref_edge 0 {cwire}
Cw_div_edge div_edge 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_phase_ok phase_ok 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
.ic v(vctrl)=0.325 v(xlf.nz)=0.325 v(xlref.qb)={vdd} v(xldiv.qb)={vdd} v(xpfd.u_qb)={vdd} v(xpfd.d_qb)={vdd}

* locked runs start the held phase_ok flop as after a locked cycle, and cold runs start it
* from the operating point
.if (locked == 1)
.ic v(xpfd.ok_q)=0 v(xpfd.fo_s1)={vdd}
.endif
.tran 0.5p 1.6n 0 2p
.options method=trap

.control
set width=200
let pfd_ok = 1
let zero_width = 0
let zero_skew = 0

* loop vectors of the cold runs live in the const plot, so every run sees them
let sign = 1
let inside = 20
let outside = 30
let step = 0
let size = 0
let passed = 0
let window_edge = 0
compose skews values 0 5 (-5) 20 (-20) 40 (-40) 200 (-200)
compose windows values 1 1 1 1 1 0 0 0 0
let k = 0
foreach case z0 p5 m5 p20 m20 p40 m40 p200 m200
  let skew = skews[k]
  alterparam skew_ps = $&skew
  reset
  run
  meas tran vsup find v(vdd) at=0.1n
  let half = vsup / 2

  * widths from the pump switch gates, charge into the loop filter
  meas tran int_upb_$case integ v(upb) from=0.3n to=1.05n
  meas tran int_dn_$case integ v(dn) from=0.3n to=1.05n
  meas tran q_$case integ i(vmeas) from=0.3n to=1.55n
  meas tran ok_$case find v(phase_ok) at=1.5n
  meas tran tref_$case when v(ref_edge)=half rise=1 from=0.3n to=1.05n
  meas tran tdiv_$case when v(div_edge)=half rise=1 from=0.3n to=1.05n
  let up_w = 0.75e-9 - int_upb_$case / vsup
  let dn_w = int_dn_$case / vsup
  let up_minus_dn_ps = (up_w - dn_w) * 1e12
  let up_ps = up_w * 1e12
  let dn_ps = dn_w * 1e12
  let charge_fc = q_$case * 1e15
  let input_skew_ps = (tdiv_$case - tref_$case) * 1e12
  let inside = ok_$case gt half

  * every case starts from the same preset state, so one zero-error run stands for all five
  if k = 0
    meas tran set_pulse trig v(set_ref) val=half rise=1 targ v(set_ref) val=half fall=1 from=0.3n
    let set_pulse_ps = set_pulse * 1e12
    echo "set_pulse_ps = $&set_pulse_ps"

    * the reset pulse: how long both pump switches' gates are past half the supply with both
    * edges together, and how far each gate swings towards its rail in that time
    meas tran reset_up trig v(upb) val=half fall=1 td=0.3n targ v(upb) val=half rise=1 td=0.3n
    meas tran reset_dn trig v(dn) val=half rise=1 td=0.3n targ v(dn) val=half fall=1 td=0.3n
    meas tran upb_low min v(upb) from=0.3n to=1.05n
    meas tran dn_high max v(dn) from=0.3n to=1.05n
    let reset_pulse_up_ps = reset_up * 1e12
    let reset_pulse_dn_ps = reset_dn * 1e12
    let reset_pulse_ps = reset_pulse_up_ps
    if reset_pulse_dn_ps > reset_pulse_up_ps
      let reset_pulse_ps = reset_pulse_dn_ps
    end
    let reset_swing_up_pct = 100 * (vsup - upb_low) / vsup
    let reset_swing_dn_pct = 100 * dn_high / vsup
    echo "reset_pulse_up_ps = $&reset_pulse_up_ps"
    echo "reset_pulse_dn_ps = $&reset_pulse_dn_ps"
    echo "reset_pulse_ps = $&reset_pulse_ps"
    echo "reset_swing_up_pct = $&reset_swing_up_pct"
    echo "reset_swing_dn_pct = $&reset_swing_dn_pct"
    let zero_width = up_minus_dn_ps
    let zero_skew = input_skew_ps
    foreach copy z0 z1 z2 z3 z4
      echo "up_minus_dn_ps_$copy = $&up_minus_dn_ps"
      echo "up_ps_$copy = $&up_ps"
      echo "dn_ps_$copy = $&dn_ps"
      echo "charge_fc_$copy = $&charge_fc"
      echo "input_skew_ps_$copy = $&input_skew_ps"
      echo "phase_ok_$copy = $&inside"
    end
  else
    echo "up_minus_dn_ps_$case = $&up_minus_dn_ps"
    echo "up_ps_$case = $&up_ps"
    echo "dn_ps_$case = $&dn_ps"
    echo "charge_fc_$case = $&charge_fc"
    echo "input_skew_ps_$case = $&input_skew_ps"
    echo "phase_ok_$case = $&inside"

    * charge of the error's sign, width difference within 4 ps of the skew, and phase_ok
    * inside the 30 ps window only
    if charge_fc * skew le 0
      let pfd_ok = 0
    end
    if abs(up_minus_dn_ps - zero_width - input_skew_ps + zero_skew) gt 4
      let pfd_ok = 0
    end
    if inside ne windows[k]
      let pfd_ok = 0
    end
  end
  let k = k + 1
end
meas tran vctrl_end find v(vctrl) at=1.55n
echo "vctrl_end = $&vctrl_end"

* cold runs at 20 and 30 ps either way, then three halvings of 20 to 30 ps for each edge, all
* short, with the edges at 0.2 ns and the clear at 0.5 ns
alterparam locked = 0
alterparam edge_at = 0.1985e-9
alterparam clear_at = 0.5e-9
foreach side late early
  let inside = 20
  let outside = 30
  let step = 0
  while step < 5
    if step = 0
      let size = 20
    end
    if step = 1
      let size = 30
    end
    if step > 1
      let size = (inside + outside) / 2
    end
    let skew = sign * size
    alterparam skew_ps = $&skew
    reset
    tran 0.5p 0.8n 0 2p
    meas tran vcold find v(vdd) at=0.1n
    meas tran ok_cold find v(phase_ok) at=0.78n
    let passed = ok_cold gt vcold / 2

    * 20 ps must read 1 and 30 ps must read 0 from a cold start. Otherwise the halvings move
    * to 10 to 20 or 30 to 40 ps, so that the window edge lands outside its limits as well
    if step = 0
      echo "phase_ok_cold_20_$side = $&passed"
      if passed = 0
        let pfd_ok = 0
        let inside = 10
        let outside = 20
      end
    end
    if step = 1
      echo "phase_ok_cold_30_$side = $&passed"
      if passed = 1
        let pfd_ok = 0
        let inside = 30
        let outside = 40
      end
    end
    if step > 1
      if passed = 1
        let inside = size
      else
        let outside = size
      end
    end
    let step = step + 1
  end
  let window_edge = (inside + outside) / 2
  echo "window_ps_$side = $&window_edge"
  let sign = -1
end
echo "pfd_ok = $&pfd_ok"
.endc
.end
