# out_buffer: duty cycle drift at the slow corner

The first cut had a one-fin first stage (n 1, p 1) and a 4/4 second stage. Its rise and fall
asymmetries cancel between the two stages only when the input edge is sharp. From the oscillator's
`outp` edge the first stage's switching threshold, low at ss because the PMOS is weak there, made
the buffer add +0.72% of duty at ss and +0.21% at tt (duty bench, nominal run, 4.0 GHz). A 1/2
first stage overshot to -2.4%.

The fix is a 2/3 first stage, whose threshold stays near mid-supply at ss and tt, and a 5/7 second
stage to centre the result: the buffer then adds -0.06% at ss and -0.08% at tt on the same runs.
The first stage is still lighter on `outp` than a kit INVx2.

A first stage whose PMOS keeps the first cut's single fin is kept as a planted fault. The `duty`
bench at ss then reads 57.4 to 59.4% over the mismatch seeds (signoff sim of a patched copy,
schematic), over the specification's 54%.
