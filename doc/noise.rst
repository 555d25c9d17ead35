Random jitter
=============

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the random
jitter is an estimate. It combines timing sensitivities simulated on the schematic with the
device noise of ``.noise`` runs at bias points taken from the transient, and shapes each source
by the injection and the tracking loop of the sampled model. The jitter of a noiseless run is
never used as random jitter. The model cards set no noise parameters, so every figure here uses
the BSIM-CMG defaults (flicker ``noia`` 6.25e39).

The code is ``tyrinjectclock/noise.py``, run by the ``noise`` bench (``benches/noise.py``) and
by the model bench, which prints ``rj_rms_ps`` as the sign-off figure.

Method
------

The oscillator runs free at the band code nearest 4.0 GHz, with ``vctrl`` trimmed to within
0.5% of it, on the tuning chain of ``tyrinjectclock.tuning``. One transient kicks ``ramp_a``,
``ramp_b``, ``lat_a``, ``lat_b`` and ``sharp_a`` (the first slope-enhancement stage) at 20
phases each with a 2 ps triangular current pulse of known charge (200 aC on a ramp, 80 aC on a
latch node, 40 aC on ``sharp_a``). The kicks are at least 1.04 periods apart. The edges are
read at the ramps' crossings of 35% of their swing, where the ramp is linear and an
interpolated crossing is exact.

The delays come from this one run. The transient runs free for five periods before the first
kick, for four more periods after the ``ramp_b`` and ``lat_b`` series, and for five periods
after the last kick has settled (1.5 periods after it). The free-running edges are fitted to
these stretches with one period for the whole run, a drift of that period linear in time, and an
offset for each ramp in each stretch, which takes up the kicks in between. The period drifts
because the bias settles after the start, by about 3 fs over the first 14 ns at tt (``model`` bench
at tt through ``signoff sim``, schematic, commit 4acf7e2), so a single
period would bias every delay by a femtosecond or two. The delay that each kick adds is the
shift of the kicked edges from the fitted ones at the last edge before the next kick, less the
shift at the last edge of the same ramp before the kick. Each kick's phase is read on the run's
own ``outp`` edges, since the kicks add up to tens of picoseconds by the end of the run.

Twenty more kicks of twice the charge, of alternating sign, at every other phase of both ramps
check that the response is linear. Each is compared with the small kicks' ISF at its own phase,
where that ISF is at least half its largest value, and fewer than six such ratios fail the run.
``sharp_b`` takes the ISF of ``sharp_a`` half a period later. The second slope-enhancement stage
(``seb_a``, ``seb_b``) is held in the noise runs but not kicked, since its sensitivity was below
3.2 ps/fC in the development run at tt, against 22 ps/fC on the ramps.

At 20 points of one period in the last free-running stretch, every ramp, latch and
slope-enhancement node is held at its transient value. The currents into the kicked nodes are
summed with the ISF at that point as weights (current-controlled current sources into a
noiseless 1 ohm resistor), and ``.noise`` gives each device's ISF-weighted white and flicker
noise. The white part is averaged over the cycle. The flicker part of each device is averaged
over the cycle before it is squared, so only the ISF's dc value converts it. Points where every
weight is below 5% of the largest are left out.

The other sources come from ``.noise`` of their own circuits:

- the tuning current (bias, band DAC, V-to-I and the ico's mirror) into the ico's tail held at
  its mean voltage, converted to frequency noise with the measured fine gain over the V-to-I's
  transconductance;
- the charge pump's current into ``vctrl`` with both switches on (weighted by the detector's
  reset pulse over the reference period) and off, times the filter's impedance, and the
  filter's own noise at ``vctrl``;
- the timing of the injection pulse (reference buffer, edge latch, pulse generator), of the
  divided path (retimer, edge latch, detector) and of the output buffer into the serializer
  load. Every switching node of the path is held free at its crossing while all other nodes
  of the block are forced to their transient values, and its noise voltage over its slope is
  its timing noise. The white part is sampled once a reference edge (once an output edge for
  the buffer). The reference path's copy of the detector is counted as equal to the divided
  path. The injection device's own noise is charge taken over one pulse width through the ISF
  of ``ramp_a``. The divider is retimed by ``outp``, so its own timing does not reach the
  detector.

Each source is carried as the one-sided phase PSD ``S_phi(f)`` in rad^2/Hz at the output,
``L(f) = S_phi(f)/2``, and shaped by ``model.noise_transfer`` with the corner's parameters. The
random jitter is ``sqrt(integral of S_phi from 10 kHz to 100 MHz) / (2 pi f_out)``.

Not estimated: reference noise (excluded by the specification), supply noise, the noise of the
control logic and of the ``phase_ok`` sampler, and noise folded through the harmonics of the
switching in the tuning chain and the charge pump (only their low-frequency part is taken).

Result
------

Runs of the ``noise`` bench (``signoff sim`` of a working copy of the configuration, bench
``noise_bias``) on the schematic with the low-noise bias cell (``doc/notes/noise-bias-fm.md``).
At tt and ss the model parameters come from ``tests/cases/model_tt.json`` and
``model_ss.json``; at ff they are measured by ``tyrinjectclock.blocks`` in the same run. Every figure is an estimate with the
BSIM-CMG default noise parameters.

.. list-table::
   :header-rows: 1

   * - source
     - tt, code 11, 4.004 GHz
     - ss, code 19, 4.012 GHz
     - ff, code 5, 3.996 GHz
     - budget line
   * - oscillator core (ramps, latch, slope enhancement)
     - 1.83 ps
     - 2.57 ps
     - 1.47 ps
     - 2.0 ps
   * - tuning chain (bias, band DAC, mirror)
     - 3.75 ps
     - 5.13 ps
     - 3.81 ps
     - in the oscillator line
   * - oscillator with its tuning chain
     - 4.18 ps
     - 5.74 ps
     - 4.08 ps
     - 2.0 ps
   * - tracking loop (charge pump, filter, V-to-I)
     - 1.37 ps
     - 1.55 ps
     - 1.90 ps
     - 1.0 ps
   * - pulse generator and injection
     - 0.19 ps
     - 0.26 ps
     - 0.10 ps
     - 1.0 ps
   * - divider and detector
     - 0.17 ps
     - 0.21 ps
     - 0.18 ps
     - 0.5 ps
   * - buffer
     - 0.01 ps
     - 0.02 ps
     - 0.01 ps
     - 0.5 ps
   * - total
     - 4.40 ps
     - 5.95 ps
     - 4.51 ps
     - 2.6 ps (limit 4 ps)

The estimate misses the 4 ps limit at every corner and the plan's 2.6 ps by far. The
remaining tuning-chain noise at tt is mostly the ico's tuning mirror (2.5 ps) and the band DAC
units' degeneration resistors (1.4 ps), split with the typical model parameters. Both are white
noise of the 45 uA tail current at 0.7 V, and only more tail current with a larger ramp
capacitance lowers them. The bias cell now gives about 2.1 ps and the V-to-I 1.3 ps.

The free-running oscillator core gives -77.9 dBc/Hz at 1 MHz and -98.2 dBc/Hz at 10 MHz at tt.
The kicks of twice the charge agree with the small kicks within 15% (tt), 7% (ss) and 24% (ff)
where the ISF is at least half its largest value, over 9 ratios at each corner. At tt the ratios on
the flat part of the ramps' ISF lie within 1% of one, and the larger ones fall on its steep sides.

``noise.estimate`` alone costs 165 s of CPU at tt, 178 s at ss and 164 s at ff. With the model
parameters measured in the same run the bench costs 5.5 minutes of CPU at ff.

The phase-noise plot by source at tt is written by the bench (``phase_noise.png``):

.. image:: plots/phase_noise_tt.png
