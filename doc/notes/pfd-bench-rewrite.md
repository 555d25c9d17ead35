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

At ss the -20 ps case sat within 1 ps of the early sampler's edge of the earlier window: the delayed
divided edge reached the early flop 0.6 ps after its clock (run of the -20 ps case at ss, with the
sampler's nodes measured, schematic). The flop then resolved by its previous state, so from the
operating point it reported `phase_ok` = 0 and from the state of a locked cycle it reported 1. The
window was rebuilt with both sides alike (see the note on the phase_ok window), and its edges now
lie at 21.9 to 28.1 ps at tt, ss and ff (`pfd` bench, sign-off run of commit 05c1cb5, schematic),
1.9 ps or more from the 20 ps cases.

## Shorter cases and the cold runs

The nine cases now run 1.6 ns each, with the edges at 0.6 ns and the clear at 1.1 ns, against 4 ns
with the edges at 1 ns and the clear at 2 ns. They start with the phase_ok samplers preset to the
state of a locked cycle (`locked` = 1, an `.if` around the preset `.ic`). Ten short runs of 0.7 ns
follow from a cold start (`locked` = 0, the samplers from the operating point): +/-20 ps must read
`phase_ok` = 1, +/-30 ps must read 0, and three halvings of 20 to 30 ps on each side give the window
edges `window_ps_late` and `window_ps_early`. Each of these checks is part of `pfd_ok`.

The bench takes 82 to 90 s of CPU at tt (two runs), 88 s at ss and 96 s at ff (signoff sim, schematic), against
113 s at tt for the 4 ns cases alone. Against the 4 ns cases with the earlier window, at tt, the
widths and skews moved by at most 0.06 ps and the charges by at most 0.018 fC (`charge_fc_p40`);
`vctrl_end` is now read 0.95 ns after the -200 ps case and moved by -1.6 mV.
