junction capacitance of the oscillator's devices at one operating point
.include ../ip/ico.sp
vsupply vdd 0 {vdd}
itune itune 0 50u
venable bias_en 0 {vdd}
xico itune 0 bias_en outp outn vdd 0 ico
.control
op
let ramp_reset_cjd = @n.xico.nreset_a[cjdt]
let ramp_reset_cjs = @n.xico.nreset_a[cjst]
let ramp_reset_cgg = @n.xico.nreset_a[cgg]

print ramp_reset_cjd ramp_reset_cjs ramp_reset_cgg
.endc
.end
