charge pump bench: currents over the window, leakage, clamp times
.include ../ip/charge_pump.sp
.include ../ip/loop_filter.sp
vdd vdd 0 {vdd}
vlow vlow 0 0.2
vmid vmid 0 0.325
vhigh vhigh 0 0.45
vc vc 0 0.325
vone one 0 {vdd}
iu0 icpu0 0 10u
xu0 one 0 0 one 0 0 0 0 icpu0 vlow vmid vhigh ou0 vdd 0 charge_pump
vmu0 vc ou0 0
id0 icpd0 0 10u
xd0 0 one one 0 0 0 0 0 icpd0 vlow vmid vhigh od0 vdd 0 charge_pump
vmd0 vc od0 0
iu1 icpu1 0 10u
xu1 one 0 0 one one 0 0 0 icpu1 vlow vmid vhigh ou1 vdd 0 charge_pump
vmu1 vc ou1 0
id1 icpd1 0 10u
xd1 0 one one 0 one 0 0 0 icpd1 vlow vmid vhigh od1 vdd 0 charge_pump
vmd1 vc od1 0
ilk icpl 0 10u
xlk 0 one 0 one 0 0 0 0 icpl vlow vmid vhigh ol vdd 0 charge_pump
vml vc ol 0
vhl hl 0 pulse(0 {vdd} 0.1n 20p 20p 400n 2400n)
vhh hh 0 pulse(0 {vdd} 500n 20p 20p 400n 2400n)
vhm hm 0 pulse(0 {vdd} 1000n 20p 20p 1200n 2400n)
ic icpc 0 10u
xcl 0 one 0 one 0 hl hm hh icpc vlow vmid vhigh vclamp vdd 0 charge_pump
xlf vclamp 0 loop_filter
.ic v(vclamp)=0.45 v(xlf.nz)=0.45
* a stricter truncation error check (trtol 1 for the default 7) carries the clamp transient
* through the hold_low release at ss and -40 C, where the default stops on a time step too small
.options trtol=1
.control
set width=300
dc vc 0.2 0.45 0.05
let up0 = -i(vmu0)
let dn0 = i(vmd0)
let up1 = -i(vmu1)
let dn1 = i(vmd1)
let mm0 = 200 * (up0 - dn0) / (up0 + dn0)
let mm1 = 200 * (up1 - dn1) / (up1 + dn1)
let leak = i(vml)
print up0 dn0 mm0 up1 dn1 mm1 leak
let mm0_max = vecmax(abs(mm0))
let mm1_max = vecmax(abs(mm1))
let mm0_mid = mm0[2]
let leak_max_na = vecmax(abs(leak)) * 1e9
echo "cp_mismatch_inj0_max_pct = $&mm0_max"
echo "cp_mismatch_inj1_max_pct = $&mm1_max"
echo "cp_mismatch_inj0_mid_pct = $&mm0_mid"
echo "cp_leak_max_na = $&leak_max_na"
tran 0.1n 1400n
meas tran t_low when v(vclamp)=0.205 fall=1
meas tran t_high when v(vclamp)=0.445 rise=1
let clamp_low_ns = (t_low - 0.1e-9) * 1e9
meas tran t_mid when v(vclamp)=0.330 fall=1 from=1000n
let clamp_high_ns = (t_high - 500e-9) * 1e9
let clamp_mid_ns = (t_mid - 1000e-9) * 1e9
meas tran v_mid find v(vclamp) at=1390n
let clamp_mid_error_mv = (v_mid - 0.325) * 1e3
echo "clamp_low_ns = $&clamp_low_ns"
echo "clamp_high_ns = $&clamp_high_ns"
echo "clamp_mid_ns = $&clamp_mid_ns"
echo "clamp_mid_error_mv = $&clamp_mid_error_mv"
.endc
.end
