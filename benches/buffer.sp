* buffer: out_buffer into the serializer tree at 4.0 GHz, ref_buffer from a slow 250 MHz source
.include ../ip/out_buffer.sp
.include ../ip/ref_buffer.sp
.include serializer_load.sp

vdrv vdrv 0 {vdd}
vob vob 0 {vdd}
vrb vrb 0 {vdd}
vload vload 0 {vdd}

vclk clk 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
xdrv 0 vdrv clk in INVx1_ASAP7_75t_R
xob in out vob 0 out_buffer
xtree out vload 0 serializer_load

vref src 0 pulse({vdd} 0 1n 20p 20p 1.98n 4n)
xpad 0 vdrv src ref_in INVx1_ASAP7_75t_R
Cpad ref_in 0 {11f*cscale}
xrb ref_in ref refb vrb 0 ref_buffer
xpa 0 vload ref pa INVx2_ASAP7_75t_R
xpb 0 vload ref pb INVx2_ASAP7_75t_R
xca 0 vload ref ca INVx1_ASAP7_75t_R
xcb 0 vload ref cb INVx1_ASAP7_75t_R
xfa 0 vload ref 0 qa DFFHQNx1_ASAP7_75t_R
Cw_ref ref 0 {3f*cscale}
xpc 0 vload refb pc INVx2_ASAP7_75t_R
xpd 0 vload refb pd INVx2_ASAP7_75t_R
xcc 0 vload refb cc INVx1_ASAP7_75t_R
xcd 0 vload refb cd INVx1_ASAP7_75t_R
xfb 0 vload refb 0 qb DFFHQNx1_ASAP7_75t_R
Cw_refb refb 0 {3f*cscale}

.tran 0.5p 3.6n
.control
option method=trap
run
let vs = v(vob)[length(v(vob))-1]
let lo = 0.2*vs
let hi = 0.8*vs
let l1 = 0.1*vs
let h9 = 0.9*vs
let mid = 0.5*vs
let sentinel = -1
let tr = sentinel
let tf = sentinel
let r1 = sentinel
let r2 = sentinel
let f1 = sentinel
let ir1 = sentinel
let ir2 = sentinel
let if1 = sentinel
let dr = sentinel
let df = sentinel
let qob = sentinel
let qload = sentinel
meas tran tr trig v(out) val=$&lo rise=8 targ v(out) val=$&hi rise=8
meas tran tf trig v(out) val=$&hi fall=8 targ v(out) val=$&lo fall=8
meas tran r1 when v(out)=$&mid rise=4
meas tran r2 when v(out)=$&mid rise=12
meas tran f1 when v(out)=$&mid fall=1 td=$&r1
meas tran ir1 when v(in)=$&mid rise=4
meas tran ir2 when v(in)=$&mid rise=12
meas tran if1 when v(in)=$&mid fall=1 td=$&ir1
let t0 = r1 - 100p
meas tran dr trig v(in) val=$&mid rise=1 td=$&t0 targ v(out) val=$&mid rise=1 td=$&t0
meas tran df trig v(in) val=$&mid fall=1 td=$&t0 targ v(out) val=$&mid fall=1 td=$&t0
meas tran qob integ i(vob) from=1.5n to=3.5n
meas tran qload integ i(vload) from=1.5n to=3.5n
let tin_r = sentinel
let tin_f = sentinel
let in_rise = sentinel
let in_fall = sentinel
let rr = sentinel
let rf = sentinel
let br = sentinel
let bf = sentinel
let tref_r = sentinel
let trefb_f = sentinel
let tref_f = sentinel
let trefb_r = sentinel
let qrb = sentinel
meas tran tin_r when v(ref_in)=$&mid rise=1
meas tran tin_f when v(ref_in)=$&mid fall=1 td=$&tin_r
meas tran in_rise trig v(ref_in) val=$&l1 rise=1 targ v(ref_in) val=$&h9 rise=1
meas tran in_fall trig v(ref_in) val=$&h9 fall=1 td=$&tin_r targ v(ref_in) val=$&l1 fall=1 td=$&tin_r
meas tran rr trig v(ref) val=$&lo rise=1 td=$&tin_r targ v(ref) val=$&hi rise=1 td=$&tin_r
meas tran rf trig v(ref) val=$&hi fall=1 td=$&tin_f targ v(ref) val=$&lo fall=1 td=$&tin_f
meas tran br trig v(refb) val=$&lo rise=1 td=$&tin_f targ v(refb) val=$&hi rise=1 td=$&tin_f
meas tran bf trig v(refb) val=$&hi fall=1 td=$&tin_r targ v(refb) val=$&lo fall=1 td=$&tin_r
meas tran tref_r when v(ref)=$&mid rise=1 td=$&tin_r
meas tran trefb_f when v(refb)=$&mid fall=1 td=$&tin_r
meas tran tref_f when v(ref)=$&mid fall=1 td=$&tin_f
meas tran trefb_r when v(refb)=$&mid rise=1 td=$&tin_f
meas tran qrb integ i(vrb) from=0.5n to=3.5n
let checked = vector(25)
let checked[0] = tr
let checked[1] = tf
let checked[2] = r1
let checked[3] = r2
let checked[4] = f1
let checked[5] = ir1
let checked[6] = ir2
let checked[7] = if1
let checked[8] = dr
let checked[9] = df
let checked[10] = -qob
let checked[11] = -qload
let checked[12] = tin_r
let checked[13] = tin_f
let checked[14] = in_rise
let checked[15] = in_fall
let checked[16] = rr
let checked[17] = rf
let checked[18] = br
let checked[19] = bf
let checked[20] = tref_r - tin_r
let checked[21] = trefb_f - tin_r
let checked[22] = tref_f - tin_f
let checked[23] = trefb_r - tin_f
let checked[24] = -qrb
if vecmin(checked) <= 0
  echo "buffer: a measure failed"
  print checked
else
  let rise_ps = tr*1e12
  let fall_ps = tf*1e12
  let duty_pct = 100*(f1-r1)/((r2-r1)/8)
  let duty_in_pct = 100*(if1-ir1)/((ir2-ir1)/8)
  let delay_ps = 0.5*(dr+df)*1e12
  let power_uw = -qob/2n*vs*1e6
  let load_power_uw = -qload/2n*vs*1e6
  let ref_in_rise_ps = in_rise*1e12
  let ref_in_fall_ps = in_fall*1e12
  let ref_rise_ps = rr*1e12
  let ref_fall_ps = rf*1e12
  let refb_rise_ps = br*1e12
  let refb_fall_ps = bf*1e12
  let ref_delay_rise_ps = (tref_r-tin_r)*1e12
  let refb_delay_rise_ps = (trefb_f-tin_r)*1e12
  let ref_delay_fall_ps = (tref_f-tin_f)*1e12
  let refb_delay_fall_ps = (trefb_r-tin_f)*1e12
  let ref_skew_rise_ps = refb_delay_rise_ps - ref_delay_rise_ps
  let ref_skew_fall_ps = refb_delay_fall_ps - ref_delay_fall_ps
  let ref_power_uw = -qrb/3n*vs*1e6
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "duty_pct = $&duty_pct"
  echo "duty_in_pct = $&duty_in_pct"
  echo "delay_ps = $&delay_ps"
  echo "power_uw = $&power_uw"
  echo "load_power_uw = $&load_power_uw"
  echo "ref_in_rise_ps = $&ref_in_rise_ps"
  echo "ref_in_fall_ps = $&ref_in_fall_ps"
  echo "ref_rise_ps = $&ref_rise_ps"
  echo "ref_fall_ps = $&ref_fall_ps"
  echo "refb_rise_ps = $&refb_rise_ps"
  echo "refb_fall_ps = $&refb_fall_ps"
  echo "ref_delay_rise_ps = $&ref_delay_rise_ps"
  echo "refb_delay_rise_ps = $&refb_delay_rise_ps"
  echo "ref_delay_fall_ps = $&ref_delay_fall_ps"
  echo "refb_delay_fall_ps = $&refb_delay_fall_ps"
  echo "ref_skew_rise_ps = $&ref_skew_rise_ps"
  echo "ref_skew_fall_ps = $&ref_skew_fall_ps"
  echo "ref_power_uw = $&ref_power_uw"
end
.endc
.end
