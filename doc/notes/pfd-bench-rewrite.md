# pfd: the phase-detector bench rewritten

The phase-detector bench was one 52 ns transient through thirteen 4 ns cases (five at zero error,
then +/-5, +/-20, +/-40 and +/-200 ps) with a 0.5 ps step, two long PWL sources and a block of
measures for every case. It took 490 s of CPU at tt on this machine (`signoff sim` of the bench of
commit dfaa64f, in a copy of that commit). It is now a `.control` loop of one 4 ns run a case, with
the divided edge's skew set by `alterparam` on three pulse sources. Each case keeps its sources,
measure windows, printed names and checks, and the charge pump has its mid-window clamp input
(`vmid`, held off). Since every case starts from the same preset state, one zero-error run is
printed under the five names `z0` to `z4`. A 2 ps time-step limit replaces the 0.5 ps step.

## What moved

Against the old bench at tt, with the pump of the working tree in the new run:

| figure | resolution | largest change |
|---|---|---|
| widths, skews and `set_pulse_ps` | 0.5 ps, the old step | 0.36 ps (`up_ps_p40`) |
| `charge_fc` | 0.02 fC, 0.5 ps of pump current | 0.010 fC (`charge_fc_p40`) |
| `phase_ok` samples and `pfd_ok` | exact | none |
| `vctrl_end` | | -3.4 mV |

`vctrl_end` is now `vctrl` 2.95 ns after the -200 ps case alone, where the old figure also held
the charge of the +200 ps case 4 ns before it. The same loop with the old 0.5 ps step moved no
other figure by more than 0.17 ps or 0.006 fC, so the rest comes from the 2 ps limit. A 5 ps limit
moved widths by up to 3.2 ps and was not kept. The old bench was not run at ss. There the new
bench with its 2 ps limit against the same loop with the 0.5 ps step (run before the sampler
preset below was added) moved the -5 ps case by
0.53 ps in `up_minus_dn_ps_m5`, 0.51 ps in `input_skew_ps_m5` and 0.021 fC in `charge_fc_m5`,
just past the resolution, and every other figure by at most 0.22 ps and 0.007 fC. The width check
has 4 ps of room, so `pfd_ok` does not depend on it.

## The early phase_ok sampler at ss

At ss the -20 ps case sits within 1 ps of the early sampler's edge: the delayed divided edge
reaches the early flop 0.6 ps after its clock (run of the new bench's -20 ps case at ss, with the
sampler's nodes measured, schematic). The flop then resolves by its previous state. From the
operating point it starts with `early` set and reports `phase_ok` = 0, so `pfd_ok` was 0 at ss.
After a case that passed, as in the old bench, where +20 ps came first, it reports 1. Every case
now starts with the samplers in the state of a locked cycle (`late` high, `early` low, `phase_ok`
high), which is where each must-pass case of the old bench started. The early side of the
window at ss is about 20.6 ps, against the 28 to 32 ps in the note on the own flip-flops, so the
margin belongs to the phase_ok window review that is still open.
