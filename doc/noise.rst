Random jitter
=============

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the random
jitter is an estimate. It combines timing sensitivities simulated on the schematic with the
device noise of ``.noise`` runs at bias points taken from the transient, and shapes each source
by the injection and the tracking loop of the sampled model. The jitter of a noiseless run is
never used as random jitter. The model cards set no noise parameters, so every figure here uses
the BSIM-CMG defaults (flicker ``noia`` 6.25e39).

The code is ``tyrinjectclock/noise.py``, run by the ``noise`` bench (``benches/noise.py``) and
by the model bench, which prints ``rj_rms_ps`` as the sign-off figure. That figure, at every
corner, is in the datasheet, section Results.

Method
------

The oscillator runs free at the band code nearest 4.0 GHz, with ``vctrl`` trimmed to within
0.5% of it, on the tuning chain of ``tyrinjectclock.tuning``, its kit cells in merged form (the
extracted resistors shorted, every device with junction areas). One transient kicks ``ramp_a``,
``ramp_b``, ``lat_a``, ``lat_b``, ``sharp_a`` (the first slope-enhancement stage) and ``seb_a``
(the second) at 20 phases each with a kick of known charge: 200 aC on a ramp, 80 aC on a latch
node, 40 aC on ``sharp_a`` and ``seb_a``. A kick is a step of a behavioural voltage, a tanh of
time with 10 to 90% of the charge within 1.1 ps, through a 1 aF coupling capacitor, so its charge
is the capacitance times the step whatever the time steps, and the run has no breakpoint. The
kicks are at least 1.04 periods apart. The edges are read at the ramps' crossings of 35% of their
swing, where the ramp is linear and an interpolated crossing is exact. The run takes a 2 ps step,
1.5 ps at ff, where the latch's faster edges at 2 ps left the free-running edges scattering by
19 fs rms (``noise`` bench at ff, commit 510f1b4 of branch noise, schematic), against 1.1 fs at
1.5 ps in the run below.

The delays come from this one run. The transient runs free for five periods before the first
kick, for four more periods after the ``ramp_b`` and ``lat_b`` series, and for five periods
after the last kick has settled (1.5 periods after it). The free-running edges are fitted to
these stretches with one period for the whole run, a drift of that period linear in time, and an
offset for each ramp in each stretch, which takes up the kicks in between. The estimate fails
where the edges of these stretches scatter by more than 5 fs rms about the fit, a tenth of the
50 fs or so that a small kick on a latch node moves the edges at the latch's largest ISF. The delay of
a kick is the shift of the kicked edges from the fitted ones at the last edge before the next
kick, less the shift at the last edge of the same ramp before the kick. An edge lies before or
after a kick by its own time in the run, which the kicks before have moved by tens of
picoseconds, and
both edges lie at least a quarter period after the kick before them, since an edge right after
a kick has not taken all of it; where one ramp's edges do not allow that, the other ramp's are
read. Each kick's phase is read on the run's own ``outp`` edges over the free-running period.

Kicks of twice the charge, of alternating sign, check that the response is linear: on
``lat_a`` and ``sharp_a`` at every phase, and on ``ramp_a`` and ``ramp_b`` at every other
phase. Each follows its small kick one period later at the same phase, so both land at the same
point of the cycle apart from the small kick's own delay. Its sensitivity is compared with the
small kicks' ISF at its measured phase where that ISF is at least half its largest value. A
ratio more than 20% from one fails the estimate, so that the bench prints no figure, and so does
a node of the four with no such ratio. A delay ``a q + b q^2`` of the charge ``q`` reads
``r = (1 + 2x)/(1 + x)`` for the kick of twice the charge and ``(1 - 2x)/(1 + x)`` for the kick of
minus twice the charge, with ``x = b q / a`` the small kick's own error; the limit holds ``x``
under a quarter and under 7%, and the ISF enters the core's jitter in proportion. ``sharp_b``
and ``seb_b`` take the ISF of ``sharp_a`` and ``seb_a`` half a period later. The causes of the
ratios that the earlier estimate printed are in the note *Impulse-sensitivity linearity check
that could not fail*.

At 20 points of one period in the last free-running stretch, every ramp, latch and
slope-enhancement node is held at its transient value. The currents into all eight held nodes
are summed with the ISF at that point as weights (current-controlled current sources into a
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
  load. Their decks are driven by single edges without breakpoints (10 to 90% within 16 ps, as
  the 20 ps linear edges before), squared by the project's bench drivers, and the serializer
  load's kit cells are merged. Every switching node of the path is held free at its crossing
  while all other nodes of the block are forced to their transient values, and its noise
  voltage over its slope is its timing noise. The white part is sampled once a reference edge
  (once an output edge for the buffer). The reference path's copy of the detector is counted as
  equal to the divided path. The injection device's own noise is charge taken over one pulse
  width through the ISF of ``ramp_a``. The divider is retimed by ``outp``, so its own timing does
  not reach the detector.

Each source is carried as the one-sided phase PSD ``S_phi(f)`` in rad^2/Hz at the output,
``L(f) = S_phi(f)/2``, and shaped by ``model.noise_transfer`` with the corner's parameters. The
random jitter is ``sqrt(integral of S_phi from 10 kHz to 100 MHz) / (2 pi f_out)``.

Setting ``NOISE_FLICKER_SCALE`` for the ``noise`` bench sets ``noia``, ``noib`` and ``noic`` of
every model card to that many times the BSIM-CMG defaults, which the cards otherwise leave in
place; the flicker PSD is linear in the three.

Not estimated: reference noise (excluded by the specification), supply noise, the noise of the
control logic and of the ``phase_ok`` sampler, and noise folded through the harmonics of the
switching in the tuning chain and the charge pump (only their low-frequency part is taken).

Result
------

The breakdown by source is from one run of ``make noise`` (the ``noise`` bench at ss, ff and tt
through ``signoff sim``) on commit b25ae17, schematic, recorded in ``records/noise`` and shown in
the datasheet, section Recorded make-target runs. Every figure is an estimate with the BSIM-CMG
default noise parameters. The model parameters come from ``tests/cases/model_ss.json``,
``model_ff.json`` and ``model_tt.json``, which hold the model bench's parameters of the sign-off
run of commit 05c1cb5, whose circuits are those of b25ae17. The sign-off figure is the ``model``
bench's, on the parameters it measures in its own run (datasheet, section Results); in that run
it equals this total at every corner.

.. list-table::
   :header-rows: 1

   * - source
     - tt, code 10, 3.997 GHz
     - ss, code 17, 4.006 GHz
     - ff, code 5, 3.991 GHz
     - budget line
   * - oscillator core (ramps, latch, both slope-enhancement stages)
     - 0.95 ps
     - 1.37 ps
     - 0.77 ps
     - 2.0 ps
   * - tuning chain (bias, band DAC, mirror)
     - 2.42 ps
     - 1.89 ps
     - 2.20 ps
     - in the oscillator line
   * - oscillator with its tuning chain
     - 2.60 ps
     - 2.33 ps
     - 2.33 ps
     - 2.0 ps, missed at every corner
   * - tracking loop (charge pump, filter, V-to-I)
     - 0.79 ps
     - 0.44 ps
     - 0.93 ps
     - 1.0 ps
   * - pulse generator and injection
     - 0.16 ps
     - 0.25 ps
     - 0.11 ps
     - 1.0 ps
   * - divider and detector
     - 0.17 ps
     - 0.13 ps
     - 0.16 ps
     - 0.5 ps
   * - buffer
     - 0.01 ps
     - 0.02 ps
     - 0.01 ps
     - 0.5 ps
   * - total
     - 2.73 ps
     - 2.39 ps
     - 2.52 ps
     - 2.6 ps, missed at tt (limit 4 ps and 3 ps stretch, met)

The total meets the specification's 4 ps limit and its 3 ps stretch goal at every corner. Two
lines of the plan's budget are exceeded. The oscillator with its tuning chain misses its 2.0 ps at
every corner (2.60, 2.33 and 2.33 ps), and the total misses the plan's 2.6 ps at tt (2.73 ps) and
meets it at ss and ff. The tuning chain gives most of the oscillator line at tt and ff, and the
oscillator core alone stays within 2.0 ps.

The free-running oscillator core gives -83.6 dBc/Hz at 1 MHz and -103.9 dBc/Hz at 10 MHz at tt,
-81.8 and -102.2 at ss, and -84.7 and -105.0 at ff. The ISF rms in ps/fC:

.. list-table::
   :header-rows: 1

   * - node
     - tt
     - ss
     - ff
   * - ``ramp_a``, ``ramp_b``
     - 3.79, 3.79
     - 3.43, 3.44
     - 4.41, 4.40
   * - ``lat_a``, ``lat_b``
     - 0.19, 0.21
     - 0.56, 0.58
     - 0.35, 0.34
   * - ``sharp_a`` (``sharp_b``)
     - 3.84
     - 5.23
     - 2.80
   * - ``seb_a`` (``seb_b``)
     - 0.20
     - 0.75
     - 0.17

The kicks of twice the charge agree with the small kicks within 7.1% at tt (worst ratio 0.929),
7.6% at ss (1.076) and 6.6% at ff (1.066), against the 20% limit. The free-running edges of the
kicked run scatter by 1.34, 1.01 and 1.97 fs rms about their fit at tt, ss and ff.

With every device's flicker coefficients ten times the defaults (``NOISE_FLICKER_SCALE=10``, the
``noise`` bench of commit 8c7c05a on the earlier parameter files, tt), the total is 2.88 ps, a miss of the plan's 2.6 ps within the 3 ps
stretch goal. The oscillator with its tuning chain gives 2.72 ps, a miss of its 2.0 ps (core
0.97 ps, tuning chain 2.55 ps), the tracking loop 0.89 ps, and the other lines are unchanged. The free
oscillator core gives -81.4 dBc/Hz at 1 MHz and -103.6 at 10 MHz, 2.2 and 0.3 dB above the
default, and the total rises by 0.07 ps.

``noise.estimate`` cost 68.7 s of CPU at tt, 73.2 s at ss and 90.1 s at ff in the runs of commit
8c7c05a, of which
the kicked transient took 53.9, 57.8 and 70.4 s (180 kicks, 1.5 ps step at ff). Run one after the
other at tt, the bench of commit 288dbd0 (120 kicks of piecewise-linear current) took 57.5 s twice
and this bench 71.2 s, 1.24 times as much. Other jobs shared the machine in every run, and the same
work took up to 84.6 s at tt in runs earlier in the day.

The phase-noise plot by source at tt is written by the bench (``phase_noise.png``):

.. image:: plots/phase_noise_tt.png
