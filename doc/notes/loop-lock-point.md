# Loop: where the injection pulse lands

The first whole transistor loop at tt locked (count 16 every cycle, phase error settled at -10.9 ps
within 30 cycles), but the injection pulse landed 16 ps before the `outp` edge that starts
`ramp_a`, where it does almost nothing (loop bench, 30 reference cycles, `tphi_ps` = -16.1). The
loop was a plain charge-pump loop, with 0.83 ps of deterministic jitter. The cause is the replica
path: it turns the replica pulse into a full-width `outp` copy through an `edge_latch` (about 27 ps
at tt), a stage that the divided path does not have, since `outp` rises as `ramp_a` starts.

The fix puts an identical `edge_latch` in the injection path, between `ref` and the injection pulse
generator. The pulse and the replica edge then pass the same cells, so the lock point no longer
depends on a gate delay that moves with the corner: in lock, t_phi equals minus the detector's
zero-error offset plus the short delay from the ramp start to the `outp` edge. The same run then
gave `tphi_ps` = +6.2 with the detector settling at -5.6 ps, and the injection carries the phase.

That exposed the next problem: the deterministic jitter was 6.8 ps and the spur -30.1 dBc (loop
bench, tt, 30 cycles), because the injection characteristic has a large offset. At t_phi = 0 the
delay D is already about 6 ps (injection bench, tt), not beta * t_p / 2 = 1.6 ps as the plan
assumed, since during the 11 ps pulse the injection device also takes the steering current that
should start the ramp. The lock point therefore has to sit on the rising part of D(t_phi), before
the ramp starts. Two changes put it there: the detector's outputs were balanced (its zero-error
offset went from about 10 ps to about 1 ps, doc/notes/pfd-own-flops.md), and a 1.5 fF trim
capacitor on the replica's `outp` copy delays the replica edge. The loop bench at tt then gives
`tphi_ps` = -5.9, 2.74 ps of deterministic jitter and -38.3 dBc (sign-off run of commit 07683f5).
How this lock point moves over corners, with mismatch, is open (design review C1, C2 and C5).
