pfd bench: edge latches, detector, pump and loop filter
.include ../ip/edge_latch.sp
.include ../ip/pfd.sp
.include ../ip/charge_pump.sp
.include ../ip/loop_filter.sp
vdd vdd 0 {vdd}
vlow vlow 0 0.2
vhigh vhigh 0 0.45
iicp icp 0 10u
vref refsrc 0 pulse(0 {vdd} 0 0.003n 0.003n 1.997n 4.0n)
xclr 0 vdd refsrc clr INVx1_ASAP7_75t_R
vps pulsesrc 0 pwl(0 {vdd} 0.9985n {vdd} 1.0015n 0 1.0105n 0 1.0135n {vdd} 4.9985n {vdd} 5.0015n 0 5.0105n 0 5.0135n {vdd} 8.9985n {vdd} 9.0015n 0 9.0105n 0 9.0135n {vdd} 12.9985n {vdd} 13.0015n 0 13.0105n 0 13.0135n {vdd} 16.9985n {vdd} 17.0015n 0 17.0105n 0 17.0135n {vdd} 20.9985n {vdd} 21.0015n 0 21.0105n 0 21.0135n {vdd} 24.9985n {vdd} 25.0015n 0 25.0105n 0 25.0135n {vdd} 28.9985n {vdd} 29.0015n 0 29.0105n 0 29.0135n {vdd} 32.9985n {vdd} 33.0015n 0 33.0105n 0 33.0135n {vdd} 36.9985n {vdd} 37.0015n 0 37.0105n 0 37.0135n {vdd} 40.9985n {vdd} 41.0015n 0 41.0105n 0 41.0135n {vdd} 44.9985n {vdd} 45.0015n 0 45.0105n 0 45.0135n {vdd} 48.9985n {vdd} 49.0015n 0 49.0105n 0 49.0135n {vdd})
xps 0 vdd pulsesrc set_ref INVx1_ASAP7_75t_R
vds divsrc 0 pwl(0 {vdd} 0.9985n {vdd} 1.0015n 0 1.8000n 0 1.8030n {vdd} 4.9985n {vdd} 5.0015n 0 5.8000n 0 5.8030n {vdd} 8.9985n {vdd} 9.0015n 0 9.8000n 0 9.8030n {vdd} 12.9985n {vdd} 13.0015n 0 13.8000n 0 13.8030n {vdd} 16.9985n {vdd} 17.0015n 0 17.8000n 0 17.8030n {vdd} 21.0035n {vdd} 21.0065n 0 21.8000n 0 21.8030n {vdd} 24.9935n {vdd} 24.9965n 0 25.8000n 0 25.8030n {vdd} 29.0185n {vdd} 29.0215n 0 29.8000n 0 29.8030n {vdd} 32.9785n {vdd} 32.9815n 0 33.8000n 0 33.8030n {vdd} 37.0385n {vdd} 37.0415n 0 37.8000n 0 37.8030n {vdd} 40.9585n {vdd} 40.9615n 0 41.8000n 0 41.8030n {vdd} 45.1985n {vdd} 45.2015n 0 45.8000n 0 45.8030n {vdd} 48.7985n {vdd} 48.8015n 0 49.8000n 0 49.8030n {vdd})
xds 0 vdd divsrc set_div INVx1_ASAP7_75t_R
xlref set_ref clr ref_edge vdd 0 edge_latch
xldiv set_div clr div_edge vdd 0 edge_latch
xpfd ref_edge div_edge up upb dn dnb phase_ok vdd 0 pfd
xcp up upb dn dnb 0 0 0 icp vlow vhigh vcp vdd 0 charge_pump
vmeas vcp vctrl 0
xlf vctrl 0 loop_filter
xokl 0 vdd phase_ok phase_ok_load INVx1_ASAP7_75t_R
.ic v(vctrl)=0.325 v(xlf.nz)=0.325 v(xlref.qb)={vdd} v(xldiv.qb)={vdd} v(xpfd.u_qb)={vdd} v(xpfd.d_qb)={vdd}
.tran 0.5p 52.0n
.options method=trap
.control
set width=200
run
meas tran vsup find v(vdd) at=0.1n
let half = vsup / 2
let pfd_ok = 1
let bad = 0
meas tran set_pulse trig v(set_ref) val=half rise=1 targ v(set_ref) val=half fall=1 from=16.5n
let set_pulse_ps = set_pulse * 1e12
echo "set_pulse_ps = $&set_pulse_ps"
let up_minus_dn_ps_z0 = 1e6
let input_skew_ps_z0 = 0
let charge_fc_z0 = 0
let phase_ok_z0 = -1
meas tran int_upb_z0 integ v(upb) from=0.5n to=3.0n
meas tran int_dn_z0 integ v(dn) from=0.5n to=3.0n
meas tran q_z0 integ i(vmeas) from=0.5n to=3.9n
meas tran ok_z0 find v(phase_ok) at=3.5n
meas tran tref_z0 when v(ref_edge)=half rise=1 from=0.5n to=3.0n
meas tran tdiv_z0 when v(div_edge)=half rise=1 from=0.5n to=3.0n
let up_w = 2.5e-9 - int_upb_z0 / vsup
let dn_w = int_dn_z0 / vsup
let up_minus_dn_ps_z0 = (up_w - dn_w) * 1e12
let up_ps_z0 = up_w * 1e12
let dn_ps_z0 = dn_w * 1e12
let charge_fc_z0 = q_z0 * 1e15
let input_skew_ps_z0 = (tdiv_z0 - tref_z0) * 1e12
let phase_ok_z0 = ok_z0 gt half
echo "up_minus_dn_ps_z0 = $&up_minus_dn_ps_z0"
echo "up_ps_z0 = $&up_ps_z0"
echo "dn_ps_z0 = $&dn_ps_z0"
echo "charge_fc_z0 = $&charge_fc_z0"
echo "input_skew_ps_z0 = $&input_skew_ps_z0"
echo "phase_ok_z0 = $&phase_ok_z0"
let up_minus_dn_ps_z1 = 1e6
let input_skew_ps_z1 = 0
let charge_fc_z1 = 0
let phase_ok_z1 = -1
meas tran int_upb_z1 integ v(upb) from=4.5n to=7.0n
meas tran int_dn_z1 integ v(dn) from=4.5n to=7.0n
meas tran q_z1 integ i(vmeas) from=4.5n to=7.9n
meas tran ok_z1 find v(phase_ok) at=7.5n
meas tran tref_z1 when v(ref_edge)=half rise=1 from=4.5n to=7.0n
meas tran tdiv_z1 when v(div_edge)=half rise=1 from=4.5n to=7.0n
let up_w = 2.5e-9 - int_upb_z1 / vsup
let dn_w = int_dn_z1 / vsup
let up_minus_dn_ps_z1 = (up_w - dn_w) * 1e12
let up_ps_z1 = up_w * 1e12
let dn_ps_z1 = dn_w * 1e12
let charge_fc_z1 = q_z1 * 1e15
let input_skew_ps_z1 = (tdiv_z1 - tref_z1) * 1e12
let phase_ok_z1 = ok_z1 gt half
echo "up_minus_dn_ps_z1 = $&up_minus_dn_ps_z1"
echo "up_ps_z1 = $&up_ps_z1"
echo "dn_ps_z1 = $&dn_ps_z1"
echo "charge_fc_z1 = $&charge_fc_z1"
echo "input_skew_ps_z1 = $&input_skew_ps_z1"
echo "phase_ok_z1 = $&phase_ok_z1"
let up_minus_dn_ps_z2 = 1e6
let input_skew_ps_z2 = 0
let charge_fc_z2 = 0
let phase_ok_z2 = -1
meas tran int_upb_z2 integ v(upb) from=8.5n to=11.0n
meas tran int_dn_z2 integ v(dn) from=8.5n to=11.0n
meas tran q_z2 integ i(vmeas) from=8.5n to=11.9n
meas tran ok_z2 find v(phase_ok) at=11.5n
meas tran tref_z2 when v(ref_edge)=half rise=1 from=8.5n to=11.0n
meas tran tdiv_z2 when v(div_edge)=half rise=1 from=8.5n to=11.0n
let up_w = 2.5e-9 - int_upb_z2 / vsup
let dn_w = int_dn_z2 / vsup
let up_minus_dn_ps_z2 = (up_w - dn_w) * 1e12
let up_ps_z2 = up_w * 1e12
let dn_ps_z2 = dn_w * 1e12
let charge_fc_z2 = q_z2 * 1e15
let input_skew_ps_z2 = (tdiv_z2 - tref_z2) * 1e12
let phase_ok_z2 = ok_z2 gt half
echo "up_minus_dn_ps_z2 = $&up_minus_dn_ps_z2"
echo "up_ps_z2 = $&up_ps_z2"
echo "dn_ps_z2 = $&dn_ps_z2"
echo "charge_fc_z2 = $&charge_fc_z2"
echo "input_skew_ps_z2 = $&input_skew_ps_z2"
echo "phase_ok_z2 = $&phase_ok_z2"
let up_minus_dn_ps_z3 = 1e6
let input_skew_ps_z3 = 0
let charge_fc_z3 = 0
let phase_ok_z3 = -1
meas tran int_upb_z3 integ v(upb) from=12.5n to=15.0n
meas tran int_dn_z3 integ v(dn) from=12.5n to=15.0n
meas tran q_z3 integ i(vmeas) from=12.5n to=15.9n
meas tran ok_z3 find v(phase_ok) at=15.5n
meas tran tref_z3 when v(ref_edge)=half rise=1 from=12.5n to=15.0n
meas tran tdiv_z3 when v(div_edge)=half rise=1 from=12.5n to=15.0n
let up_w = 2.5e-9 - int_upb_z3 / vsup
let dn_w = int_dn_z3 / vsup
let up_minus_dn_ps_z3 = (up_w - dn_w) * 1e12
let up_ps_z3 = up_w * 1e12
let dn_ps_z3 = dn_w * 1e12
let charge_fc_z3 = q_z3 * 1e15
let input_skew_ps_z3 = (tdiv_z3 - tref_z3) * 1e12
let phase_ok_z3 = ok_z3 gt half
echo "up_minus_dn_ps_z3 = $&up_minus_dn_ps_z3"
echo "up_ps_z3 = $&up_ps_z3"
echo "dn_ps_z3 = $&dn_ps_z3"
echo "charge_fc_z3 = $&charge_fc_z3"
echo "input_skew_ps_z3 = $&input_skew_ps_z3"
echo "phase_ok_z3 = $&phase_ok_z3"
let up_minus_dn_ps_z4 = 1e6
let input_skew_ps_z4 = 0
let charge_fc_z4 = 0
let phase_ok_z4 = -1
meas tran int_upb_z4 integ v(upb) from=16.5n to=19.0n
meas tran int_dn_z4 integ v(dn) from=16.5n to=19.0n
meas tran q_z4 integ i(vmeas) from=16.5n to=19.9n
meas tran ok_z4 find v(phase_ok) at=19.5n
meas tran tref_z4 when v(ref_edge)=half rise=1 from=16.5n to=19.0n
meas tran tdiv_z4 when v(div_edge)=half rise=1 from=16.5n to=19.0n
let up_w = 2.5e-9 - int_upb_z4 / vsup
let dn_w = int_dn_z4 / vsup
let up_minus_dn_ps_z4 = (up_w - dn_w) * 1e12
let up_ps_z4 = up_w * 1e12
let dn_ps_z4 = dn_w * 1e12
let charge_fc_z4 = q_z4 * 1e15
let input_skew_ps_z4 = (tdiv_z4 - tref_z4) * 1e12
let phase_ok_z4 = ok_z4 gt half
echo "up_minus_dn_ps_z4 = $&up_minus_dn_ps_z4"
echo "up_ps_z4 = $&up_ps_z4"
echo "dn_ps_z4 = $&dn_ps_z4"
echo "charge_fc_z4 = $&charge_fc_z4"
echo "input_skew_ps_z4 = $&input_skew_ps_z4"
echo "phase_ok_z4 = $&phase_ok_z4"
let up_minus_dn_ps_p5 = 1e6
let input_skew_ps_p5 = 0
let charge_fc_p5 = 0
let phase_ok_p5 = -1
meas tran int_upb_p5 integ v(upb) from=20.5n to=23.0n
meas tran int_dn_p5 integ v(dn) from=20.5n to=23.0n
meas tran q_p5 integ i(vmeas) from=20.5n to=23.9n
meas tran ok_p5 find v(phase_ok) at=23.5n
meas tran tref_p5 when v(ref_edge)=half rise=1 from=20.5n to=23.0n
meas tran tdiv_p5 when v(div_edge)=half rise=1 from=20.5n to=23.0n
let up_w = 2.5e-9 - int_upb_p5 / vsup
let dn_w = int_dn_p5 / vsup
let up_minus_dn_ps_p5 = (up_w - dn_w) * 1e12
let up_ps_p5 = up_w * 1e12
let dn_ps_p5 = dn_w * 1e12
let charge_fc_p5 = q_p5 * 1e15
let input_skew_ps_p5 = (tdiv_p5 - tref_p5) * 1e12
let phase_ok_p5 = ok_p5 gt half
echo "up_minus_dn_ps_p5 = $&up_minus_dn_ps_p5"
echo "up_ps_p5 = $&up_ps_p5"
echo "dn_ps_p5 = $&dn_ps_p5"
echo "charge_fc_p5 = $&charge_fc_p5"
echo "input_skew_ps_p5 = $&input_skew_ps_p5"
echo "phase_ok_p5 = $&phase_ok_p5"
if charge_fc_p5 * 1 le 0
let pfd_ok = 0
end
if abs(up_minus_dn_ps_p5 - up_minus_dn_ps_z4 - input_skew_ps_p5 + input_skew_ps_z4) gt 4
let pfd_ok = 0
end
if phase_ok_p5 ne 1
let pfd_ok = 0
end
let up_minus_dn_ps_m5 = 1e6
let input_skew_ps_m5 = 0
let charge_fc_m5 = 0
let phase_ok_m5 = -1
meas tran int_upb_m5 integ v(upb) from=24.5n to=27.0n
meas tran int_dn_m5 integ v(dn) from=24.5n to=27.0n
meas tran q_m5 integ i(vmeas) from=24.5n to=27.9n
meas tran ok_m5 find v(phase_ok) at=27.5n
meas tran tref_m5 when v(ref_edge)=half rise=1 from=24.5n to=27.0n
meas tran tdiv_m5 when v(div_edge)=half rise=1 from=24.5n to=27.0n
let up_w = 2.5e-9 - int_upb_m5 / vsup
let dn_w = int_dn_m5 / vsup
let up_minus_dn_ps_m5 = (up_w - dn_w) * 1e12
let up_ps_m5 = up_w * 1e12
let dn_ps_m5 = dn_w * 1e12
let charge_fc_m5 = q_m5 * 1e15
let input_skew_ps_m5 = (tdiv_m5 - tref_m5) * 1e12
let phase_ok_m5 = ok_m5 gt half
echo "up_minus_dn_ps_m5 = $&up_minus_dn_ps_m5"
echo "up_ps_m5 = $&up_ps_m5"
echo "dn_ps_m5 = $&dn_ps_m5"
echo "charge_fc_m5 = $&charge_fc_m5"
echo "input_skew_ps_m5 = $&input_skew_ps_m5"
echo "phase_ok_m5 = $&phase_ok_m5"
if charge_fc_m5 * -1 le 0
let pfd_ok = 0
end
if abs(up_minus_dn_ps_m5 - up_minus_dn_ps_z4 - input_skew_ps_m5 + input_skew_ps_z4) gt 4
let pfd_ok = 0
end
if phase_ok_m5 ne 1
let pfd_ok = 0
end
let up_minus_dn_ps_p20 = 1e6
let input_skew_ps_p20 = 0
let charge_fc_p20 = 0
let phase_ok_p20 = -1
meas tran int_upb_p20 integ v(upb) from=28.5n to=31.0n
meas tran int_dn_p20 integ v(dn) from=28.5n to=31.0n
meas tran q_p20 integ i(vmeas) from=28.5n to=31.9n
meas tran ok_p20 find v(phase_ok) at=31.5n
meas tran tref_p20 when v(ref_edge)=half rise=1 from=28.5n to=31.0n
meas tran tdiv_p20 when v(div_edge)=half rise=1 from=28.5n to=31.0n
let up_w = 2.5e-9 - int_upb_p20 / vsup
let dn_w = int_dn_p20 / vsup
let up_minus_dn_ps_p20 = (up_w - dn_w) * 1e12
let up_ps_p20 = up_w * 1e12
let dn_ps_p20 = dn_w * 1e12
let charge_fc_p20 = q_p20 * 1e15
let input_skew_ps_p20 = (tdiv_p20 - tref_p20) * 1e12
let phase_ok_p20 = ok_p20 gt half
echo "up_minus_dn_ps_p20 = $&up_minus_dn_ps_p20"
echo "up_ps_p20 = $&up_ps_p20"
echo "dn_ps_p20 = $&dn_ps_p20"
echo "charge_fc_p20 = $&charge_fc_p20"
echo "input_skew_ps_p20 = $&input_skew_ps_p20"
echo "phase_ok_p20 = $&phase_ok_p20"
if charge_fc_p20 * 1 le 0
let pfd_ok = 0
end
if abs(up_minus_dn_ps_p20 - up_minus_dn_ps_z4 - input_skew_ps_p20 + input_skew_ps_z4) gt 4
let pfd_ok = 0
end
if phase_ok_p20 ne 1
let pfd_ok = 0
end
let up_minus_dn_ps_m20 = 1e6
let input_skew_ps_m20 = 0
let charge_fc_m20 = 0
let phase_ok_m20 = -1
meas tran int_upb_m20 integ v(upb) from=32.5n to=35.0n
meas tran int_dn_m20 integ v(dn) from=32.5n to=35.0n
meas tran q_m20 integ i(vmeas) from=32.5n to=35.9n
meas tran ok_m20 find v(phase_ok) at=35.5n
meas tran tref_m20 when v(ref_edge)=half rise=1 from=32.5n to=35.0n
meas tran tdiv_m20 when v(div_edge)=half rise=1 from=32.5n to=35.0n
let up_w = 2.5e-9 - int_upb_m20 / vsup
let dn_w = int_dn_m20 / vsup
let up_minus_dn_ps_m20 = (up_w - dn_w) * 1e12
let up_ps_m20 = up_w * 1e12
let dn_ps_m20 = dn_w * 1e12
let charge_fc_m20 = q_m20 * 1e15
let input_skew_ps_m20 = (tdiv_m20 - tref_m20) * 1e12
let phase_ok_m20 = ok_m20 gt half
echo "up_minus_dn_ps_m20 = $&up_minus_dn_ps_m20"
echo "up_ps_m20 = $&up_ps_m20"
echo "dn_ps_m20 = $&dn_ps_m20"
echo "charge_fc_m20 = $&charge_fc_m20"
echo "input_skew_ps_m20 = $&input_skew_ps_m20"
echo "phase_ok_m20 = $&phase_ok_m20"
if charge_fc_m20 * -1 le 0
let pfd_ok = 0
end
if abs(up_minus_dn_ps_m20 - up_minus_dn_ps_z4 - input_skew_ps_m20 + input_skew_ps_z4) gt 4
let pfd_ok = 0
end
if phase_ok_m20 ne 1
let pfd_ok = 0
end
let up_minus_dn_ps_p40 = 1e6
let input_skew_ps_p40 = 0
let charge_fc_p40 = 0
let phase_ok_p40 = -1
meas tran int_upb_p40 integ v(upb) from=36.5n to=39.0n
meas tran int_dn_p40 integ v(dn) from=36.5n to=39.0n
meas tran q_p40 integ i(vmeas) from=36.5n to=39.9n
meas tran ok_p40 find v(phase_ok) at=39.5n
meas tran tref_p40 when v(ref_edge)=half rise=1 from=36.5n to=39.0n
meas tran tdiv_p40 when v(div_edge)=half rise=1 from=36.5n to=39.0n
let up_w = 2.5e-9 - int_upb_p40 / vsup
let dn_w = int_dn_p40 / vsup
let up_minus_dn_ps_p40 = (up_w - dn_w) * 1e12
let up_ps_p40 = up_w * 1e12
let dn_ps_p40 = dn_w * 1e12
let charge_fc_p40 = q_p40 * 1e15
let input_skew_ps_p40 = (tdiv_p40 - tref_p40) * 1e12
let phase_ok_p40 = ok_p40 gt half
echo "up_minus_dn_ps_p40 = $&up_minus_dn_ps_p40"
echo "up_ps_p40 = $&up_ps_p40"
echo "dn_ps_p40 = $&dn_ps_p40"
echo "charge_fc_p40 = $&charge_fc_p40"
echo "input_skew_ps_p40 = $&input_skew_ps_p40"
echo "phase_ok_p40 = $&phase_ok_p40"
if charge_fc_p40 * 1 le 0
let pfd_ok = 0
end
if abs(up_minus_dn_ps_p40 - up_minus_dn_ps_z4 - input_skew_ps_p40 + input_skew_ps_z4) gt 4
let pfd_ok = 0
end
if phase_ok_p40 ne 0
let pfd_ok = 0
end
let up_minus_dn_ps_m40 = 1e6
let input_skew_ps_m40 = 0
let charge_fc_m40 = 0
let phase_ok_m40 = -1
meas tran int_upb_m40 integ v(upb) from=40.5n to=43.0n
meas tran int_dn_m40 integ v(dn) from=40.5n to=43.0n
meas tran q_m40 integ i(vmeas) from=40.5n to=43.9n
meas tran ok_m40 find v(phase_ok) at=43.5n
meas tran tref_m40 when v(ref_edge)=half rise=1 from=40.5n to=43.0n
meas tran tdiv_m40 when v(div_edge)=half rise=1 from=40.5n to=43.0n
let up_w = 2.5e-9 - int_upb_m40 / vsup
let dn_w = int_dn_m40 / vsup
let up_minus_dn_ps_m40 = (up_w - dn_w) * 1e12
let up_ps_m40 = up_w * 1e12
let dn_ps_m40 = dn_w * 1e12
let charge_fc_m40 = q_m40 * 1e15
let input_skew_ps_m40 = (tdiv_m40 - tref_m40) * 1e12
let phase_ok_m40 = ok_m40 gt half
echo "up_minus_dn_ps_m40 = $&up_minus_dn_ps_m40"
echo "up_ps_m40 = $&up_ps_m40"
echo "dn_ps_m40 = $&dn_ps_m40"
echo "charge_fc_m40 = $&charge_fc_m40"
echo "input_skew_ps_m40 = $&input_skew_ps_m40"
echo "phase_ok_m40 = $&phase_ok_m40"
if charge_fc_m40 * -1 le 0
let pfd_ok = 0
end
if abs(up_minus_dn_ps_m40 - up_minus_dn_ps_z4 - input_skew_ps_m40 + input_skew_ps_z4) gt 4
let pfd_ok = 0
end
if phase_ok_m40 ne 0
let pfd_ok = 0
end
let up_minus_dn_ps_p200 = 1e6
let input_skew_ps_p200 = 0
let charge_fc_p200 = 0
let phase_ok_p200 = -1
meas tran int_upb_p200 integ v(upb) from=44.5n to=47.0n
meas tran int_dn_p200 integ v(dn) from=44.5n to=47.0n
meas tran q_p200 integ i(vmeas) from=44.5n to=47.9n
meas tran ok_p200 find v(phase_ok) at=47.5n
meas tran tref_p200 when v(ref_edge)=half rise=1 from=44.5n to=47.0n
meas tran tdiv_p200 when v(div_edge)=half rise=1 from=44.5n to=47.0n
let up_w = 2.5e-9 - int_upb_p200 / vsup
let dn_w = int_dn_p200 / vsup
let up_minus_dn_ps_p200 = (up_w - dn_w) * 1e12
let up_ps_p200 = up_w * 1e12
let dn_ps_p200 = dn_w * 1e12
let charge_fc_p200 = q_p200 * 1e15
let input_skew_ps_p200 = (tdiv_p200 - tref_p200) * 1e12
let phase_ok_p200 = ok_p200 gt half
echo "up_minus_dn_ps_p200 = $&up_minus_dn_ps_p200"
echo "up_ps_p200 = $&up_ps_p200"
echo "dn_ps_p200 = $&dn_ps_p200"
echo "charge_fc_p200 = $&charge_fc_p200"
echo "input_skew_ps_p200 = $&input_skew_ps_p200"
echo "phase_ok_p200 = $&phase_ok_p200"
if charge_fc_p200 * 1 le 0
let pfd_ok = 0
end
if abs(up_minus_dn_ps_p200 - up_minus_dn_ps_z4 - input_skew_ps_p200 + input_skew_ps_z4) gt 4
let pfd_ok = 0
end
if phase_ok_p200 ne 0
let pfd_ok = 0
end
let up_minus_dn_ps_m200 = 1e6
let input_skew_ps_m200 = 0
let charge_fc_m200 = 0
let phase_ok_m200 = -1
meas tran int_upb_m200 integ v(upb) from=48.5n to=51.0n
meas tran int_dn_m200 integ v(dn) from=48.5n to=51.0n
meas tran q_m200 integ i(vmeas) from=48.5n to=51.9n
meas tran ok_m200 find v(phase_ok) at=51.5n
meas tran tref_m200 when v(ref_edge)=half rise=1 from=48.5n to=51.0n
meas tran tdiv_m200 when v(div_edge)=half rise=1 from=48.5n to=51.0n
let up_w = 2.5e-9 - int_upb_m200 / vsup
let dn_w = int_dn_m200 / vsup
let up_minus_dn_ps_m200 = (up_w - dn_w) * 1e12
let up_ps_m200 = up_w * 1e12
let dn_ps_m200 = dn_w * 1e12
let charge_fc_m200 = q_m200 * 1e15
let input_skew_ps_m200 = (tdiv_m200 - tref_m200) * 1e12
let phase_ok_m200 = ok_m200 gt half
echo "up_minus_dn_ps_m200 = $&up_minus_dn_ps_m200"
echo "up_ps_m200 = $&up_ps_m200"
echo "dn_ps_m200 = $&dn_ps_m200"
echo "charge_fc_m200 = $&charge_fc_m200"
echo "input_skew_ps_m200 = $&input_skew_ps_m200"
echo "phase_ok_m200 = $&phase_ok_m200"
if charge_fc_m200 * -1 le 0
let pfd_ok = 0
end
if abs(up_minus_dn_ps_m200 - up_minus_dn_ps_z4 - input_skew_ps_m200 + input_skew_ps_z4) gt 4
let pfd_ok = 0
end
if phase_ok_m200 ne 0
let pfd_ok = 0
end
meas tran vctrl_end find v(vctrl) at=51.95n
echo "vctrl_end = $&vctrl_end"
echo "pfd_ok = $&pfd_ok"
.endc
.end
