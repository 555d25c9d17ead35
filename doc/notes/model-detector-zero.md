# Model: the detector's zero needs the oscillator's own loads

The model places the injection pulse at the injection point where the detector sees zero error,
`t_phi0`: the pulse time minus the `ref_edge` time, plus the divided path's delay from the `outp`
edge that its retimer takes to `div_edge`. The first deck for it took the tuning-chain deck of the
oscillator bench and added the divided path's retimer and the divider as loads. It gave
`t_phi0` = -2.6 ps at tt, while the whole top level with `vctrl` held mid-window by `hold_mid` gave
-7.2 ps, and the transistor loop locks with `t_phi` near -6.5 ps and the detector 0.6 ps early
(`model_probe` runs through `signoff sim` at tt, schematic). The tuning-chain deck loads `outp` with
a kit INVx2 and a kit INVx1 in place of the output buffer and the divider's clock input, so with
the divider and the retimer added `outp` carried two extra inputs, and its slower edge lengthened
the divided path by 4.3 ps.

The measurement now builds the oscillator with its own loads (output buffer into the serializer
load, the output dummy, divider and retimer), which gives -6.96 ps at tt with 20 s of CPU against
59 s for the whole top level. The retimer's data comes from a bench source shortly before an `outp`
edge, so the run does not wait up to 16 periods for the divider's edge.
