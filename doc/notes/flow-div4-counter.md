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
the slow corner a flip-flop's clock-to-output and setup alone take about 130 ps of the 336.

## Attempts

1. The RTL as it stands with the platform's adder map: -0.207 ns (above).
2. No adder map (`ADDER_MAP_FILE` empty in `flow/config.mk`), so that ABC maps the increment
   for speed: -0.133 ns at the slow corner, +0.126 ns setup at the fast corner, hold +0.062 and
   +0.027 ns, no routing violation (`flow/run.sh` on a copy of commit d1c8f71 with one flow
   thread). Landed, as the better of the two; the row stays unmet.

## What is left

The counter needs a form whose carry does not cross all ten bits in one `div4` cycle: for
example a low part that counts every cycle and a high part that counts on a registered carry,
with the reference domain, which has ten times the time, adding the parts of the held count.
The logic bench then has to pass again with it.
