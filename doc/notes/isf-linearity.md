# Impulse-sensitivity linearity check that could not fail

The random-jitter estimate kicked the oscillator's ramps with a second set of kicks of twice the
charge, of either sign, and printed how far their sensitivity lay from the small kicks' ISF. It never
limited that figure: a ratio of -1 still gave an estimate. Only the ramps had the larger kicks,
though `sharp_a` has an ISF as large as theirs, and the second slope-enhancement stage (`seb_a`,
`seb_b`) was held in the noise runs but neither kicked nor sensed, so the noise of its devices
entered with a weight of zero.

## What the check found once it could fail

With a limit of 20% on every ratio, larger kicks on `lat_a` and `sharp_a` at every phase and on the
ramps at every other phase, and `seb_a` kicked, the first run at tt (`noise` bench through
`signoff sim`, branch noise before commit aca2de2, schematic) stopped on `lat_a`: 2.13 times the
small kicks' ISF at phase 0.16. Read against the run's
waveforms and those of a second run at tt with the smooth kicks and paired larger kicks below
(also before commit aca2de2), every ratio beyond the limit had its cause in the estimate:

- Each kick's delay was read from the last edge of one ramp before the kick, chosen by the edge's
  free-running time. By the middle of the run the kicks had moved the run's edges 22 ps early, so an
  edge 12 ps before a kick in the run counted as after it, and the kick took the delay of the kick
  before as well. One larger kick on `ramp_b` of the second run read 0.51 of the small kicks' ISF
  this way; read with the run's own edge times it read 1.009.
- An edge within a few picoseconds after a kick has not taken all of it: the kick's charge straddles
  the edge, and a latch kick couples into the ramp for a moment (an edge 1.7 ps after a `lat_b` kick
  moved by 21 fs and came back by 16 fs at the next edge). A later kick whose delay was read from
  such an edge took the rest. The larger kick at phase 0.11 on `ramp_a` read 0.953; from settled
  edges, 1.0005.
- The larger kicks came after all the small ones, 20 to 40 periods later, so the accumulated delays
  put them up to 0.06 of a cycle off their small kick's phase, and on the narrow ISF of the latch
  and `sharp_a` the reading between two small kicks differs from either.
- The piecewise-linear kick currents put three breakpoints in every kick. With them the small ISF
  of `sharp_a`, `seb_a` and the latch nodes, where it is near zero, lay up to 1.1 ps/fC (`seb_a`
  at phases 0.46 and 0.96) from that of smooth kicks at the same phases (the same run read again
  with the first two fixes, against a run with smooth kicks, both at tt), while the free-running
  stretches of the same run scattered by only 1.2 fs: the error sits at the kicks.
- At ff the 2 ps step left the free-running edges of the kicked run scattering by 19 fs rms about
  their fit, against 1.05 fs at tt and 1.42 fs at ss, so every small kick on a latch or
  slope-enhancement node carried an error of the size of its own delay. One larger kick on `lat_a`
  read 1.35 (`noise` bench at ff, commit 510f1b4, with the fixes above). A copy of that deck at a
  1.5 ps step scattered by 1.7 fs and read every ratio within 7.6%, at 1 ps by 1 fs for 1.9 times
  the CPU of the 2 ps run.

## Fix

- An edge lies before or after a kick by its own time in the run, and both edges that read a kick's
  delay lie at least a quarter period after the kick before, in whichever ramp allows it.
- Each larger kick follows its small kick one period later at the same phase, so both land at the
  same point of the cycle apart from the small kick's own delay (at most 1.2 ps on a ramp).
- The kicks are smooth steps of a behavioural voltage through a 1 aF coupling capacitor, whose
  charge is the capacitance times the step whatever the time steps, and which put no breakpoint in
  the run.
- The kicked run and its trim run take a 1.5 ps step at ff, and the estimate fails where the run's
  free-running edges scatter by more than 5 fs rms about their fit.
- A ratio more than 20% from one fails the estimate, and so does a kicked node with no larger kick
  where its ISF is at least half its largest. A delay a q + b q² of the charge q reads
  r = (1 + 2x)/(1 + x) for the kick of twice the charge and (1 - 2x)/(1 + x) for the kick of minus
  twice the charge, x = b q / a the small kick's error; the limit holds x under a quarter and under
  7% respectively.
- `seb_a` is kicked at 20 phases with 40 aC, `seb_b` takes its ISF half a period later, and every
  forced node of the core is sensed in the noise runs.

The figures of the fixed estimate by corner, its cost and the worst ratios stand in the random
jitter document, section Result.
