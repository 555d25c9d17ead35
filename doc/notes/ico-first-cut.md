# ico: first-cut problems and fixes

## Dead state from an incomplete ramp reset

The first netlist (1-fin latch inverters, 2-fin reset devices, 6 fF ramp capacitors) stopped
after a few cycles with both ramps high, both SEB outputs high and both latch nodes low. The
rising latch node was driven by a single latch PMOS, so the reset of the finished ramp took
longer than the other half-cycle. The ramp then restarted from a residue above the SEB
threshold and both pull-downs ended up on together. The latch inverters are now 2 fins, the
reset devices 6 fins, and the ramp is empty (below 10 mV) before it is released at 7 GHz.

## Duty cycle from unequal latch edges

`outp` is an inverter on `lat_a`. Its rising edge follows a latch node pulled down by the
4-fin pull-down, its falling edge follows the latch PMOS, which is about 10 ps slower, so the
duty cycle read 54.6% at 4.8 GHz. Each latch node now also has a 4-fin PMOS set device driven by
the first SEB stage of its own side. Both latch nodes then move together and the duty cycle is
49.9% to 50.3% from 2 to 7 GHz at tt (scratch runs with an ideal tuning current).

## Mirror headroom at high current

With 4-fin steering devices the `tail` node rose to within 0.15 V of vdd at 100 uA, the mirror
output left saturation and the ramp current fell about 30% short of `itune`. The steering
devices are now 8 fins and the mirror 16 fins (40 nm, for flicker noise).

## Start-up

With the tuning current flowing while `bias_en` is low, a 1-fin start device could not pull
`ramp_b` below the SEB threshold and the dead state held. The start device is 2 fins, which
escapes with 45 uA flowing. In the IP the bias cell removes the tuning current while
`bias_en` is low, and the start is then certain.

## Operating point in the oscillator bench

The bias loop needs gmin stepping at the operating point, and gmin stepping reported a singular
matrix at an internal node of a latch device. With `gminsteps=0` ngspice goes to source
stepping instead, but the first Newton pass still hits the same singular matrix for about one
run in a hundred, depending only on the latch preset. The bench runs one deck a code and repeats
a deck that stops this way with another preset (0.9/0.1, 0.8/0.2, 0.95/0.05 of vdd).

## Corner spread

At a fixed tuning current the oscillator runs 23% fast at ff and 125 C and 17% slow at ss and
-40 C (50 uA). The ramp capacitors follow `cscale` and the band DAC's current follows
vdd/`rscale`, so the two spreads add. With the tuning chain as it stands, code 0 at ff
reaches 2.93 GHz at -40 C and more than 3.375 GHz at 125 C, above the 2.8 GHz the specification asks
for, while ss reaches 5.08 GHz at code 31 against 4.8 GHz. Injection strength spreads in the
same way (about 0.2 at ss and 0.5 at ff with a fixed 8 ps pulse).
