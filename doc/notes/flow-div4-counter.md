# logic layout: the div4 counter at the slow corner

## What was seen

The first run of the logic through the stock OpenROAD flow (`flow` bench through `signoff sim`,
working tree after commit 85b8102, extracted parasitics, 5% derate) routed with no violation and
met hold at both corners and setup at the fast corner (+0.082 ns), but the setup slack at the
slow corner was -0.207 ns.

## Cause

`div4` is constrained at 335.8 ps, the fast corner's highest oscillator frequency (10.83 GHz at
ff and 125 C) over four, plus 10% (design review R11). The slow corner's worst path runs from
`running[0]` through the window counter's saturating 10-bit increment into `held[3]`: the
platform's adder map made the increment a ripple of six half adders (about 40 ps each), then the
saturation's OR4 and the capture's AND3 and AOI21, 569 ps of arrival against 377 ps required. At
the slow corner a flip-flop's clock-to-output and setup alone take about 130 ps of the 336. The
review of the routed logic (design review F1) found the window counter's all-ones test and the
watchdog's 7-bit saturating count failing as well.

## Attempts

Each run is `flow/run.sh` with two flow threads on a copy of the working tree named, and the
slacks are those of `flow/corners.tcl` on the flow's extracted parasitics.

| attempt | slow setup | fast setup | worst path at the slow corner |
|---|---|---|---|
| 1. RTL as it stood, the platform's adder map (commit d1c8f71) | -0.207 ns | +0.082 ns | the increment's ripple of half adders |
| 2. no adder map, ABC maps the increment for speed (landed at d22ff3d) | -0.133 ns | +0.126 ns | the all-ones test into every bit's mux |
| 3. both counters in 2-bit segments with registered carries, one snapshot register loaded on the compare of `mark_sync` and `mark_last` | +0.016 ns | +0.190 ns | the compare's XOR of fanout 11, then a buffer, into the capture mux |
| 4. two snapshot banks, one frozen while `mark_sync` is high and one while it is low | +0.048 ns | +0.205 ns | `mark_sync` into one buffer of fanout 28 |
| 5. each bank frozen by a flip-flop of its own behind `mark_sync` | +0.056 ns | +0.209 ns | that flip-flop into one buffer of fanout 28 (both mux inputs of 14 bits) |
| 6. attempt 5 with setup repaired to a 100 ps margin (`SETUP_SLACK_MARGIN`) | +0.072 ns | +0.219 ns | the same capture, with the select buffered |

Attempts 3 to 6 ran on copies of the working tree after commit cb67d12. Setup repair with the
100 ps margin on attempt 4 gave +0.055 ns. Hold stayed met in every run (+0.049 to +0.063 ns
slow, +0.022 to +0.027 ns fast), with no routing violation.

## Fix

Attempt 6 is landed (commit 6cc93f9). Both `div4` counters are free-running counters of 2-bit
segments with registered carries, so no carry crosses more than two bits in one cycle; the
window count is formed in the reference domain as the difference of two snapshots that take the
pending carries too (design review W1); the watchdog's counter starts from 3 so that its top
carry marks the 64th cycle. The `div4` constraint is unchanged. Attempt 3 reads a snapshot
through a compare in front of its capture, which left 16 ps; the banks move the freeze onto
flip-flops of their own. The `flow` bench figures of the landed design are in Control logic,
section Layout.
