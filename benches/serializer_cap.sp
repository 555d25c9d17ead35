* serializer_cap: charge over swing at the input of one tree branch at 4.0 GHz, for serializer_load_lite
.include ../ip/out_buffer.sp
.include serializer_load.sp

vdrv vdrv 0 {vdd}
vload vload 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0 15p 15p 110p 250p)
xdrv 0 vdrv clk in INVx1_ASAP7_75t_R
xob in out vdrv 0 out_buffer
xroot 0 vload out branch_in INVx4_ASAP7_75t_R
xtwin 0 vload out twin_in INVx4_ASAP7_75t_R
vsense branch_in branch 0
xbranch branch vload 0 serializer_branch
xtwin_branch twin_in vload 0 serializer_branch

.tran 0.5p 3n
.control
option method=trap
run
let vs = v(vload)[length(v(vload))-1]
let mid = 0.5*vs
let r1 = -1
let f1 = -1
let qr = 0
let qf = 0
let vmax = -1
let vmin = 1
meas tran r1 when v(branch)=$&mid rise=6
meas tran f1 when v(branch)=$&mid fall=1 td=$&r1
let a1 = r1-60p
let a2 = r1+60p
let b1 = f1-60p
let b2 = f1+60p
meas tran qr integ i(vsense) from=$&a1 to=$&a2
meas tran qf integ i(vsense) from=$&b1 to=$&b2
meas tran vmax max v(branch) from=$&a1 to=$&b2
meas tran vmin min v(branch) from=$&a1 to=$&b2
if r1 <= 0 | f1 <= 0 | qr <= 0 | qf >= 0 | vmax <= vmin
  echo "serializer_cap: a measure failed"
else
  let branch_rise_ff = qr/(vmax-vmin)*1e15
  let branch_fall_ff = -qf/(vmax-vmin)*1e15
  let branch_ff = 0.5*(branch_rise_ff+branch_fall_ff)
  echo "branch_rise_ff = $&branch_rise_ff"
  echo "branch_fall_ff = $&branch_fall_ff"
  echo "branch_ff = $&branch_ff"
end
.endc
.end
