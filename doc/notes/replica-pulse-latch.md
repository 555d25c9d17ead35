# Replica path: the outp copy set by a narrow pulse

At ff the loop bench stopped in its pre-run: the replica path gave no `ref_edge`. The replica
then ran `ref`, a `pulse_gen` copy, and an `edge_latch` set by the replica pulse, whose output was
the `outp` copy. The 6.4 ps pulse at ff passes the latch's two input inverters before it reaches
the set stack, and arrives there narrower still, so the latch was at its minimum set width. It
flipped with a 0.1 ps time step and not with the loop's 1 ps step (sign-off run of commit 07683f5).
The two paths were also not copies of each other: the injection path has the `edge_latch` first
and the `pulse_gen` after it, the replica had them the other way round (design review C5).

The replica now copies the injection path cell for cell up to the pulse (`edge_latch`, then
`pulse_gen` with its enable tied high), and a new cell, `pulse_latch`, stands for the ramp start.
Its set device has its gate on the pulse itself, so no inverter narrows the pulse, and it has two
stages, so its set delay stays near the few ps by which `outp` follows the injection pulse in lock.
In lock the pulse then lands the `pulse_latch` set delay ahead of the `outp` edge, so that delay
and the trim capacitor on the `outp` copy set the lock point. The trim went from 1.5 fF to 0.5 fF
for the same lock point as before.

The design review of this change (D3) then led to one `edge_latch` for both pulse generators, so
the two paths also share that latch's delay and mismatch.

| figure | tt | ss | ff | run |
|---|---|---|---|---|
| replica pulse width | 11.7 ps | 18.4 ps | 6.6 ps | `pulse` bench through `signoff sim`, schematic, circuits of commit 4e36ffe, 0.5 ps step |
| `pulse_latch` set delay (pulse 50% to `outp` copy 50%) | 7.2 ps | 10.0 ps | 5.4 ps | same runs |
| `tphi_ps` in lock | -6.5 ps | -12.9 ps | -1.5 ps | `loop` bench, 24 cycles, sign-off run of commit 4d7d804 |
| deterministic jitter, spur | 2.49 ps, -39.4 dBc | 2.58 ps, -39.3 dBc | 2.32 ps, -39.7 dBc | same run, last 8 cycles |
