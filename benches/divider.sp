* divider and retimer: both ratios, power-up from all-zero and from arbitrary states, replica use
.include ../ip/divider.sp
.include ../ip/retimer.sp
.param fclk=4g tref=4n
.options method=trap

vdd vdd 0 {vdd}
vd16 vd16 0 pwl(0 0 200p {vdd})
vd12 vd12 0 pwl(0 0 200p {vdd})

vclk cin 0 pulse(0 {vdd} 0 10p 10p {0.5/fclk-10p} {1/fclk})
xci16 0 vdd cin cinb16 INVx1_ASAP7_75t_R
xc16 0 vdd cinb16 clk16 INVx2_ASAP7_75t_R
xci12 0 vdd cin cinb12 INVx1_ASAP7_75t_R
xc12 0 vdd cinb12 clk12 INVx2_ASAP7_75t_R
xcis 0 vdd cin cinb INVx1_ASAP7_75t_R
vsd16 clk16 clkd16 0
vsr16 clk16 clkr16 0
vsd12 clk12 clkd12 0
vsr12 clk12 clkr12 0
vwin win 0 pulse(-1 1 {20p-0.25/fclk} 1p 1p {0.5/fclk-1p} {1/fclk})

xdiv16 clkd16 vd16 div16 d4_16 vd16 0 divider
xret16 clkr16 div16 0 q16 vd16 0 retimer
xdiv12 clkd12 0 div12 d4_12 vd12 0 divider
xret12 clkr12 div12 0 q12 vd12 0 retimer

xf16 0 vdd d4_16 fq16 fq16 DFFHQNx1_ASAP7_75t_R
cd4_16 d4_16 0 {1f*cscale}
xf12 0 vdd d4_12 fq12 fq12 DFFHQNx1_ASAP7_75t_R
cd4_12 d4_12 0 {1f*cscale}
xl16 0 vdd q16 ql16 INVx1_ASAP7_75t_R
cq16 q16 0 {1f*cscale}
xl12 0 vdd q12 ql12 INVx1_ASAP7_75t_R
cq12 q12 0 {1f*cscale}

vrep rin 0 pulse(0 {vdd} 2n 10p 10p {0.5/fclk-10p} {tref})
xri 0 vdd rin rinb INVx1_ASAP7_75t_R
xrc 0 vdd rinb crep INVx2_ASAP7_75t_R
vclr kin 0 pulse(0 {vdd} {2n-22p} 10p 10p {tref/2} {tref})
xki 0 vdd kin clr INVx1_ASAP7_75t_R
xrd crep 0 dumout dum4 vdd 0 divider
cd4_d dum4 0 {1f*cscale}
xrep crep vdd clr qrep vdd 0 retimer
xlr 0 vdd qrep qlr INVx1_ASAP7_75t_R
cqr qrep 0 {1f*cscale}

xsc1 0 vdd cinb sclk1 INVx2_ASAP7_75t_R
xsd1 sclk1 vdd sdiv1 s4_1 vdd 0 divider
xsr1 sclk1 sdiv1 0 sq1 vdd 0 retimer
csq1 sq1 0 {1f*cscale}
cs41 s4_1 0 {1f*cscale}
.ic v(xsd1.h_a)=0.23 v(xsd1.h_x)=0.11 v(xsd1.h_y)=0.46 v(xsd1.h_b)=0.05 v(xsd1.h_e)=0.38 v(xsd1.half)=0.26 v(xsd1.clk2)=0.04 v(xsd1.q_a)=0.36
.ic v(xsd1.q_x)=0.03 v(xsd1.q_y)=0.30 v(xsd1.q_b)=0.05 v(xsd1.q_e)=0.06 v(xsd1.quarter)=0.30 v(xsd1.clk4)=0.58 v(xsd1.ratio_b)=0.09 v(xsd1.g_a)=0.16
.ic v(xsd1.g_n)=0.44 v(xsd1.next)=0.66 v(xsd1.f_a)=0.40 v(xsd1.f_x)=0.28 v(xsd1.f_c)=0.68 v(xsd1.f_m)=0.03 v(xsd1.f_z)=0.60 v(xsd1.f_f)=0.20
.ic v(xsd1.f_e)=0.10 v(xsd1.first)=0.08 v(xsd1.s_a)=0.22 v(xsd1.s_x)=0.57 v(xsd1.s_c)=0.13 v(xsd1.s_m)=0.41 v(xsd1.s_z)=0.45 v(xsd1.s_f)=0.26
.ic v(xsd1.s_e)=0.38 v(xsd1.second)=0.04 v(xsd1.divout_b)=0.04 v(xsr1.m_a)=0.14 v(xsr1.m_x)=0.48 v(xsr1.m_c)=0.30 v(xsr1.m_q)=0.22 v(xsr1.s_z)=0.41
.ic v(xsr1.s_c)=0.32 v(xsr1.s_d)=0.21 v(xsr1.s_e)=0.56 v(xsr1.clr_b)=0.49 v(sdiv1)=0.17 v(s4_1)=0.40 v(sq1)=0.37
xsc2 0 vdd cinb sclk2 INVx2_ASAP7_75t_R
xsd2 sclk2 0 sdiv2 s4_2 vdd 0 divider
xsr2 sclk2 sdiv2 0 sq2 vdd 0 retimer
csq2 sq2 0 {1f*cscale}
cs42 s4_2 0 {1f*cscale}
.ic v(xsd2.h_a)=0.61 v(xsd2.h_x)=0.51 v(xsd2.h_y)=0.20 v(xsd2.h_b)=0.69 v(xsd2.h_e)=0.08 v(xsd2.half)=0.29 v(xsd2.clk2)=0.53 v(xsd2.q_a)=0.11
.ic v(xsd2.q_x)=0.34 v(xsd2.q_y)=0.03 v(xsd2.q_b)=0.47 v(xsd2.q_e)=0.54 v(xsd2.quarter)=0.40 v(xsd2.clk4)=0.61 v(xsd2.ratio_b)=0.22 v(xsd2.g_a)=0.49
.ic v(xsd2.g_n)=0.42 v(xsd2.next)=0.41 v(xsd2.f_a)=0.32 v(xsd2.f_x)=0.59 v(xsd2.f_c)=0.66 v(xsd2.f_m)=0.33 v(xsd2.f_z)=0.46 v(xsd2.f_f)=0.04
.ic v(xsd2.f_e)=0.49 v(xsd2.first)=0.45 v(xsd2.s_a)=0.70 v(xsd2.s_x)=0.58 v(xsd2.s_c)=0.20 v(xsd2.s_m)=0.27 v(xsd2.s_z)=0.47 v(xsd2.s_f)=0.02
.ic v(xsd2.s_e)=0.32 v(xsd2.second)=0.12 v(xsd2.divout_b)=0.08 v(xsr2.m_a)=0.04 v(xsr2.m_x)=0.54 v(xsr2.m_c)=0.09 v(xsr2.m_q)=0.17 v(xsr2.s_z)=0.27
.ic v(xsr2.s_c)=0.61 v(xsr2.s_d)=0.06 v(xsr2.s_e)=0.31 v(xsr2.clr_b)=0.38 v(sdiv2)=0.62 v(s4_2)=0.57 v(sq2)=0.60
xsc3 0 vdd cinb sclk3 INVx2_ASAP7_75t_R
xsd3 sclk3 vdd sdiv3 s4_3 vdd 0 divider
xsr3 sclk3 sdiv3 0 sq3 vdd 0 retimer
csq3 sq3 0 {1f*cscale}
cs43 s4_3 0 {1f*cscale}
.ic v(xsd3.h_a)=0.19 v(xsd3.h_x)=0.29 v(xsd3.h_y)=0.25 v(xsd3.h_b)=0.62 v(xsd3.h_e)=0.67 v(xsd3.half)=0.11 v(xsd3.clk2)=0.12 v(xsd3.q_a)=0.16
.ic v(xsd3.q_x)=0.16 v(xsd3.q_y)=0.34 v(xsd3.q_b)=0.41 v(xsd3.q_e)=0.18 v(xsd3.quarter)=0.00 v(xsd3.clk4)=0.29 v(xsd3.ratio_b)=0.26 v(xsd3.g_a)=0.40
.ic v(xsd3.g_n)=0.67 v(xsd3.next)=0.48 v(xsd3.f_a)=0.36 v(xsd3.f_x)=0.43 v(xsd3.f_c)=0.47 v(xsd3.f_m)=0.04 v(xsd3.f_z)=0.63 v(xsd3.f_f)=0.55
.ic v(xsd3.f_e)=0.61 v(xsd3.first)=0.56 v(xsd3.s_a)=0.27 v(xsd3.s_x)=0.28 v(xsd3.s_c)=0.07 v(xsd3.s_m)=0.44 v(xsd3.s_z)=0.04 v(xsd3.s_f)=0.05
.ic v(xsd3.s_e)=0.15 v(xsd3.second)=0.11 v(xsd3.divout_b)=0.24 v(xsr3.m_a)=0.04 v(xsr3.m_x)=0.00 v(xsr3.m_c)=0.11 v(xsr3.m_q)=0.07 v(xsr3.s_z)=0.25
.ic v(xsr3.s_c)=0.02 v(xsr3.s_d)=0.61 v(xsr3.s_e)=0.43 v(xsr3.clr_b)=0.10 v(sdiv3)=0.18 v(s4_3)=0.24 v(sq3)=0.25
xsc4 0 vdd cinb sclk4 INVx2_ASAP7_75t_R
xsd4 sclk4 0 sdiv4 s4_4 vdd 0 divider
xsr4 sclk4 sdiv4 0 sq4 vdd 0 retimer
csq4 sq4 0 {1f*cscale}
cs44 s4_4 0 {1f*cscale}
.ic v(xsd4.h_a)=0.09 v(xsd4.h_x)=0.59 v(xsd4.h_y)=0.70 v(xsd4.h_b)=0.33 v(xsd4.h_e)=0.34 v(xsd4.half)=0.06 v(xsd4.clk2)=0.07 v(xsd4.q_a)=0.24
.ic v(xsd4.q_x)=0.19 v(xsd4.q_y)=0.58 v(xsd4.q_b)=0.11 v(xsd4.q_e)=0.02 v(xsd4.quarter)=0.67 v(xsd4.clk4)=0.37 v(xsd4.ratio_b)=0.10 v(xsd4.g_a)=0.38
.ic v(xsd4.g_n)=0.02 v(xsd4.next)=0.37 v(xsd4.f_a)=0.68 v(xsd4.f_x)=0.60 v(xsd4.f_c)=0.49 v(xsd4.f_m)=0.18 v(xsd4.f_z)=0.26 v(xsd4.f_f)=0.12
.ic v(xsd4.f_e)=0.54 v(xsd4.first)=0.37 v(xsd4.s_a)=0.55 v(xsd4.s_x)=0.23 v(xsd4.s_c)=0.16 v(xsd4.s_m)=0.57 v(xsd4.s_z)=0.69 v(xsd4.s_f)=0.60
.ic v(xsd4.s_e)=0.56 v(xsd4.second)=0.57 v(xsd4.divout_b)=0.52 v(xsr4.m_a)=0.16 v(xsr4.m_x)=0.36 v(xsr4.m_c)=0.25 v(xsr4.m_q)=0.02 v(xsr4.s_z)=0.02
.ic v(xsr4.s_c)=0.20 v(xsr4.s_d)=0.18 v(xsr4.s_e)=0.48 v(xsr4.clr_b)=0.67 v(sdiv4)=0.31 v(s4_4)=0.66 v(sq4)=0.69

.tran 1p {3n+84/fclk} 0 1p

.control
run
let vh = v(vdd)[0]/2
let bad = 0
* clock period and phase
let tc0 = -1
let tc1 = -1
meas tran tc0 when v(clk16)=$&vh rise=1 td=3n
meas tran tc1 when v(clk16)=$&vh rise=33 td=3n
if tc0 lt 0 or tc1 lt 0
  let bad = bad + 1
end
let tp = (tc1 - tc0)/32
* edge counts: divout, retimed q, div4 and the four arbitrary starts
foreach sig div16 q16 div12 q12 d4_16 d4_12 sdiv1 sdiv2 sdiv3 sdiv4 sq1 sq2 sq3 sq4
  let ok = 1
  let k = 1
  while k le 4
    let ta = -1
    let tb = -1
    let k1 = k + 1
    meas tran ta when v($sig)=$&vh rise=$&k td=3n
    meas tran tb when v($sig)=$&vh rise=$&k1 td=3n
    if ta lt 0 or tb lt 0
      let ok = 0
    else
      let n = (tb - ta)/tp
      if abs(n - floor(n + 0.5)) gt 0.1
        let ok = 0
      end
      if k = 1
        let count_$sig = floor(n + 0.5)
      end
      if abs(n - count_$sig) gt 0.1
        let ok = 0
      end
    end
    let k = k + 1
  end
  let ok_$sig = ok
end
let ratio16_ok = ok_div16 and ok_q16 and (count_div16 = 16) and (count_q16 = 16)
let ratio12_ok = ok_div12 and ok_q12 and (count_div12 = 12) and (count_q12 = 12)
let div4_ok = ok_d4_16 and ok_d4_12 and (count_d4_16 = 4) and (count_d4_12 = 4)
let start16_ok = ok_sdiv1 and ok_sdiv3 and ok_sq1 and ok_sq3 and (count_sdiv1 = 16) and (count_sdiv3 = 16) and (count_sq1 = 16) and (count_sq3 = 16)
let start12_ok = ok_sdiv2 and ok_sdiv4 and ok_sq2 and ok_sq4 and (count_sdiv2 = 12) and (count_sdiv4 = 12) and (count_sq2 = 12) and (count_sq4 = 12)
* clock to q, divided path: q16 rising after the edge that samples divout high
let tq = -1
meas tran tq when v(q16)=$&vh rise=2 td=3n
if tq lt 0
  let bad = bad + 1
end
let c2q = tq - tc0 - floor((tq - tc0)/tp)*tp
* divout settles this long after its clock edge (setup margin is a period less this)
let td16 = -1
meas tran td16 when v(div16)=$&vh rise=2 td=3n
if td16 lt 0
  let bad = bad + 1
end
let d2o = td16 - tc0 - floor((td16 - tc0)/tp)*tp
* replica use: d high, clear released before the clock edge
let trc = -1
let trq = -1
let trk = -1
meas tran trc when v(crep)=$&vh rise=2
meas tran trq when v(qrep)=$&vh rise=2
meas tran trk when v(clr)=$&vh fall=2
if trc lt 0 or trq lt 0 or trk lt 0
  let bad = bad + 1
end
let c2q_rep = trq - trc
let release = trc - trk
let ta = trc + 1.9e-9
let tb = trc - 0.2e-9
let vhold = -1
let vclear = -1
meas tran vhold find v(qrep) at=$&ta
meas tran vclear find v(qrep) at=$&tb
if vhold lt 0 or vclear lt 0
  let bad = bad + 1
end
let replica_ok = (vhold gt 1.8*vh) and (vclear lt 0.2*vh) and (c2q_rep gt 0) and (c2q_rep lt 0.5*tp)
* supply current over whole divided cycles, after start-up
let ta = tc0 + 16*tp
let tb = tc0 + 64*tp
let i16 = 1
let i12 = 1
meas tran i16 avg i(vd16) from=$&ta to=$&tb
meas tran i12 avg i(vd12) from=$&ta to=$&tb
if i16 gt 0 or i12 gt 0
  let bad = bad + 1
end
* clock input charge over 48 cycles, each edge counted in a window around it
let adiv = i(vsd16)*v(win)
let aret = i(vsr16)*v(win)
let qdiv = -1
let qret = -1
meas tran qdiv integ adiv from=$&ta to=$&tb
meas tran qret integ aret from=$&ta to=$&tb
if qdiv lt 0 or qret lt 0
  let bad = bad + 1
end
let ncyc = 48
let cin_div = qdiv/(4*vh*ncyc)
let cin_ret = qret/(4*vh*ncyc)
let bench_ok = bad = 0
echo "bench_ok = $&bench_ok"
echo "ratio16_ok = $&ratio16_ok"
echo "ratio12_ok = $&ratio12_ok"
echo "div4_ok = $&div4_ok"
echo "start16_ok = $&start16_ok"
echo "start12_ok = $&start12_ok"
echo "replica_ok = $&replica_ok"
let x = tp*1e12
echo "tclk_ps = $&x"
let x = c2q*1e12
echo "clk_to_q_ps = $&x"
let x = c2q_rep*1e12
echo "clk_to_q_replica_ps = $&x"
let x = (c2q_rep - c2q)*1e12
echo "clk_to_q_replica_delta_ps = $&x"
let x = release*1e12
echo "clear_release_ps = $&x"
let x = d2o*1e12
echo "clk_to_divout_ps = $&x"
let x = -i16*2*vh*1e6
echo "power16_uw = $&x"
let x = -i12*2*vh*1e6
echo "power12_uw = $&x"
let x = cin_div*1e15
echo "cin_divider_ff = $&x"
let x = cin_ret*1e15
echo "cin_retimer_ff = $&x"
.endc
.end
