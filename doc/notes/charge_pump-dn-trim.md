# charge_pump: DN trim from the dummy node, first attempt, not landed

## Cause

The pump's static offset is its UP/DN current mismatch times the detector's reset pulse (design
review K1). The shared PMOS diode cancels in UP minus DN; the 4-fin copy leg and the 4-fin NMOS
diode against the 16-fin sources leave a random part, and the sources' headroom over the window a
systematic part (design note "charge_pump: mirror mismatch and the dummy buffer's source"). With
the short reset pulse of the landed detector (design note "pfd: short reset pulse") the offset is
still 6.9 ps at tt, 10.9 ps at ss and 6.8 ps at ff against the plan's 2 ps (below).

## Attempt (branch trim14, commit 213dc35)

The architecture plan's trim (Blocks, `charge_pump`): an amplifier compares the dummy node with
`vctrl` and sets the gate of both DN sources through a slow RC integrator (20k and 2 pF), so that
DN equals UP at a drain voltage of `vctrl` while both sources idle on the dummy node; a symmetric
OTA with a 64-fin slvt input pair in weak inversion (1.8 mV offset sigma) and series-pair mirrors
with source resistors; the dummy buffer goes; while a hold clamp is on, the trim is preset from
the NMOS diode and the dummy node is tied to `vctrl`. The model bench measured the pump as the loop
sees it: each copy idles until the trim settles, then both sources pump `vctrl` for the reset
pulse, and the net charge of a reference cycle over the UP current is the offset.

| run (`signoff sim`, schematic, tree of branch trim14 before its last change) | tt | ss | ff |
|---|---|---|---|
| `model` bench: pump offset, worst of 20 seeds and three `vctrl` points, injection off / on | 1.98 / 1.31 ps | no figure | no figure |
| `model` bench: `dj_mismatch`, `foot_distance_mismatch` | 3.78 ps, 7.71 ps | no figure | no figure |
| `model` bench: dummy node error at the window ends, trim output headroom | 2.36 mV, 77.8 mV | no figure | no figure |
| `loop` bench: lock, deterministic jitter, spur | 2 cycles, 2.40 ps, -40.1 dBc | locked, 3.83 ps, -35.4 dBc | locked, 0.93 ps, -49.1 dBc |
| `loop` bench: step agreement, first-cycle correction difference | 2.42%, 0.050 | 6.69%, 0.0504 | 10.63%, 0.0674 |
| `pump` bench: trimmed UP minus DN at idle over the window, injection off / on | 0.025% / 0.004% | 0.177% / 0.004% | 0.027% / 0.006% |

At tt the trim brings the worst offset inside the 2 ps budget, and the whole transistor loop locks
with it at every corner. It was not landed for two reasons.

- The model bench's mismatch run found no operating point for the trimmed pump at ff (four of the
  seven nominal idle states) and at ss in the idle sweep of the nominal copy and five seeds, so
  `dj_mismatch` and `foot_distance_mismatch` had no figure at ss and ff. The trim loop around the
  dummy node has a dc gain of thousands. Two ways round it were tried on the nominal copy at ff:
  releasing the hold in a dc sweep of `hold_mid` (the sweep stopped where the hold logic crosses
  its threshold) and a transient from the held state (time step too small at `icp` at the
  release in four of seven cases, where a scratch deck of the same cell with a 10 ps step limit
  ran through).
- The planted pump fault (UP sources at half their fins) is corrected by the trim, as the trim
  should: on a patched copy the model bench at tt gave `lock_time` 1.958 us, met, so the fault
  was no longer caught there; at ss the patched model did not settle into injection and the
  bench stopped. The fault needs a form that a trimmed pump does not absorb.

## What is left

The pump keeps its untrimmed form on main, with the short reset pulse. Next: a settled start for
the trimmed pump's block runs that every corner solves (for example a transient from the held
state with the time-step limit of the scratch deck, or the trim's gate preset by `.ic` from the
held solution), then the mismatch run at ss and ff, a new pump fault, and the review's K6 to K9
checks (`doc/design_review.rst`).
