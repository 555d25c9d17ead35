Sampled model
=============

The sampled model (``tyrinjectclock/model.py``) steps the clock multiplier once per reference
cycle. Its parameters come from short transistor runs of the blocks at the same corner
(``tyrinjectclock/blocks.py``), which the ``model`` bench makes, prints and, when asked, writes to
``tests/cases/model_<corner>.json``. The committed files hold the parameters of the ``model``
bench in the sign-off run of commit 05c1cb5, and the logic, noise and model-plot benches read them
(Control logic, section Verification). Every figure that the model gives is a model figure,
however closely its parameters follow the schematic.

Time base
---------

All times are referred to the phase detector. An oscillator edge is counted at the time its divided
copy reaches the detector, so the detector error is the divided edge's time minus the reference
edge's time, positive for a late divided edge. A model cycle runs from half a reference period
before its reference edge to half a period after it, so the detector, the pump and the injection
act inside one cycle. The injection pulse lands ``t_phi0`` after the reference edge, where
``t_phi0`` is the injection point at which the detector sees zero error. With the outp edge that
starts ``ramp_a`` at time ``t_n``, the injection point is ``t_phi = t_phi0 - t_n`` and the detector
error of that edge is ``t_n``.

Equations
---------

The oscillator runs at

.. math::

   f = \frac{1}{2\,(a / I + t_d)}, \qquad I = I_0 + \mathrm{code} + I_v(\bar v_{ctrl})

with the current in units of the band DAC's LSB, so ``a`` is the ramp charge over one LSB. ``I_v``
is the V-to-I current, zero at the bottom of the window by definition and interpolated (monotone
cubic) between its measured points, and held at its end values outside them. ``v̄_ctrl`` is the
control voltage averaged over each half of the cycle, before and after the reference edge, so the
pump's charge at the reference edge does not move the edges before it. The phase rises at ``f``
through each half, and the divided edges fall where the phase reaches a multiple of N.

A pulse at ``t_phi`` stops the phase for ``D(t_phi)`` once its edge has passed, which delays every
later edge. ``D`` is the measured characteristic, interpolated (monotone cubic), with its foot before
the ramp start. The pulse acts only on ``ramp_a``, so ``t_phi`` is taken over one oscillator period
from the first measured point, and a point past the last measured one (the pulse while ``ramp_a``
is held in reset) gets the foot's early value. Away from the period at which ``D`` was measured,
the delay and the time axis after the ramp start are scaled by ``(t_h - t_d) / (t_h,meas - t_d)``,
since the rising part of ``D`` is charge taken off the ramp.

The detector is a tri-state state machine over the cycle's reference and divided edges. Each
output turns on at its edge, and both turn off the reset pulse ``t_rst`` after the second one. A
second edge on the side that is already on is a cycle slip. ``phase_ok`` holds where a divided
edge falls within ``(-w_early, w_late]`` of the reference edge and none falls earlier in the cycle.

The pump drives ``I_up`` while UP is on and ``-I_dn`` while DN is on, each a parabola through its
three measured points, with injection off or on. A mismatch gives the static offset

.. math::

   e_s = t_{rst}\,\frac{I_{dn} - I_{up}}{I_{up}} \quad (I_{dn} > I_{up}), \qquad
   e_s = -t_{rst}\,\frac{I_{up} - I_{dn}}{I_{dn}} \quad (I_{up} > I_{dn}).

The DC currents do not give the whole offset. The switches' turn-on and turn-off times and the
two detector outputs' widths differ, and the detector and pump in transient put no net charge on
``vctrl`` only at a divided edge ``e_0`` late (+1.5 ps at tt against the 0.04 ps of the formula
above, ``model`` bench at tt on commit c421228). The model's pump therefore sees every divided edge
``e_0 - e_s`` earlier than the detector error that it reports, so that it settles at ``e_0``.

The pump as built (``charge_pump``) mirrors the 10 uA bias current at ``icp`` into an UP and a DN
source of 40 uA, and with ``inj_en`` into a second pair of 120 uA, so injection raises the current
by four. Every source flows at all times and is steered either into ``vctrl`` or into a dummy node
that a unity buffer holds at ``vctrl``, so a source sees no step of its drain voltage when it is
switched. A hold turns the sources off and clamps ``vctrl``. The pump has no replica servo that
trims DN to UP, so its UP/DN mismatch is that of its single-device mirrors and of the sources'
output resistance over the window, and the model takes it from the measured currents.

The filter (R in series with C1, C2 in parallel) is solved exactly over each interval of constant
pump current, by the matrix exponential of

.. math::

   C_2 \dot v = i - \frac{v - v_1}{R} - G\,(v - V_w), \qquad C_1 \dot v_1 = \frac{v - v_1}{R}

with the integral of ``v`` carried along for ``v̄_ctrl``. A hold (``hold_low``, ``hold_mid``,
``hold_high``) turns the pump off and adds the clamp conductance ``G`` towards its window voltage
``V_w``. The pump cannot drive ``v`` or ``v_1`` past the rails. The frequency and the cycle's
edges depend on each other through ``v̄_ctrl``, so each cycle is iterated to a fixed point. The oscillator stands still, and the pump and clamps are off, until
the bias start time has passed after ``bias_en``.

Noise transfer and stability
----------------------------

``noise_transfer`` settles the model into lock at N = 16 with injection on and the tracking loop
closed, and linearises the per-cycle map there by central differences. The state is the oscillator
phase (read as the time of its next divided edge), ``v`` and ``v_1``. The inputs are the
oscillator's own timing step over a cycle, the injection pulse's timing, the detector's timing and a
``v_ctrl`` offset, and the output is the divided edge's time in the cycle. Each source's
``|H|^2`` is that of ``C (zI - A)^{-1} B + D`` at ``z = exp(j 2 pi f / f_ref)``. The oscillator's
phase enters as its increment over each cycle, so its transfer carries ``(1 - z^{-1})``, and
``v_ctrl`` noise, given as free-running phase, is shaped as the oscillator's own. The output buffer
is unshaped. The model is sampled, so the transfers hold below ``f_ref / 2``. The poles printed by
the bench are the eigenvalues of ``A`` at the settled point, with injection on and off.

Step response
-------------

``step_response`` settles the model into lock with injection on at a given code (by default the
band search's) and moves the reference late by the step. Each cycle's detector error is taken
against the settled error before the step. The fine gain at a code falls to about half towards the
bottom of the window, so the tracking loop's share of the correction depends on where the code
puts ``vctrl``. The ``loop`` bench therefore runs the model at the preset code of its transistor
run, which it picks by the band search's rule on the oscillator alone (design note "Model: the
step response must run at the transistor run's code").

The ``loop`` bench compares the model with the whole transistor loop in three ways. Its lock run
and step run are preset about 2 ps of ``t_phi`` either side of the model's settled lock point (the
filter offset that does this is scaled from the model's answer to a 1 mV offset, since the
filter's proportional path takes up most of an offset). The drift of C1's node in each run,
interpolated to zero, gives the transistors' own settled ``vctrl`` and the pole of the tracking
loop, and ``t_phi``, deterministic jitter and spur are taken on the line between the two runs at
that point. The transistors' ``D`` is read in each run as the injected half period against the
median of the free ones, and its slope across the two runs is compared with the model's ``D``
across the same span. For the step responses the model is moved to the transistors' settled
``vctrl`` by its band offset, so that its fine gain and pump currents are those there, and it
starts from the step run's side of its lock as the transistors do. Each response is taken
against the straight line of its own run's errors over the cycles before its step.

Deterministic jitter
--------------------

The model has no noise, so the spread of its oscillator edges in lock is deterministic jitter.
``deterministic_jitter`` runs a copy of the settled loop on for eight reference cycles with every
oscillator edge recorded (the times at which the phase reaches a whole number, each pause of ``D``
included) and takes the peak-to-peak TIE over whole reference cycles with ``measure.dj_pp``, as
the ``loop`` bench does for the transistors. With the pump quiet this is the injection sawtooth,
15/16 of the detuning at N = 16; with the pump on it also carries the ripple of ``v̄_ctrl``.

Mismatch
--------

The lock point is set by the detector's zero and by the pump's currents, so the ``model`` bench
runs both under threshold mismatch (``delvtrand``, sigma 10 mV/sqrt(nfin), seeds 101 to 120) and
locks the model once per seed. Each seed has its own renamed copy of every subcircuit involved, so
that two instances of one cell differ from each other.

The detector paths are one transient of a nominal copy and the 20 seeds' copies, each fed by its
own kit buffers from shared sources. A copy holds the injection ``edge_latch``, both
``pulse_gen`` cells, ``pulse_latch`` with ``replica_load``, both ``retimer`` cells and the
``edge_latch`` pair ahead of the phase detector, with the injection gate, an ``outp`` copy and the
phase detector's input gates as loads. The oscillator is left out, and an ``outp``-like edge from a
kit buffer clocks the divided path's retimer, so only each seed's offset against the nominal copy
(``t_phi0`` of the seed minus that of the nominal copy) is carried into the model. The replica-path
offset is the part of it from the injection pulse against ``ref_edge``.

The pump holds a nominal copy and the seeds' copies, each with a 10 uA bench bias in place of the
bias cell, in one dc run for each drive state. Every copy starts its operating point from the node
voltages of the nominal copy in the same state, which a run of that copy alone finds first. Each
seed's four current curves enter the model scaled by their ratio to the nominal copy's, so the
parameters measured with the bias cell keep their level. The run with injection on and both
sources steered to the dummy node sweeps ``vctrl`` from 0.175 to 0.475 V, at the corner's
temperature and at -40 C, for the dummy node's error and the current left in the dummy buffer's
output sink.

Each seed's lock starts from a copy of the nominal settled loop with the seed's parameters and runs
300 cycles, then 100 more at a time until it has settled, at most 1200 in all. The seed with the largest deterministic jitter is locked again from the analytic start
over 600 cycles, and the bench prints the difference.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - parameter
     - meaning
     - block measurement
   * - ``charge_time_s``, ``latch_delay_s``, ``offset_lsb``, ``tuning_v``, ``tuning_lsb``
     - ``a``, ``t_d``, ``I_0`` and ``I_v``, with the fit's worst residual in ``tuning_residual_pct``
     - free-running frequency of the tuning chain (bias, band DAC, V-to-I, oscillator and its
       loads) at codes 0, 8, 16 and 31 at the three window points, and at four more ``vctrl``
       points at the code nearest 4.0 GHz, fitted by least squares
   * - ``injection_tphi_s``, ``injection_delay_s``, ``injection_period_s``, ``pulse_width_s``
     - ``D(t_phi)`` and the period and pulse width it was taken at
     - one pulse a run into the free-running oscillator near 4.0 GHz, from 60 ps before the ramp
       start to past the end of ``ramp_a``, with the injection bench's definitions of ``t_phi``
       and ``D``, on the circuit of ``t_phi0``: the oscillator with the whole loop's loads and
       wire loads, and the pulse through ``ref_buffer``, ``edge_latch`` and ``pulse_gen``, whose
       nodes also carry the replica path
   * - ``detector_zero_tphi_s``
     - ``t_phi0``
     - one reference edge through the injection path and the replica path, and an outp edge
       through the divided path's retimer and edge latch, with the oscillator's own loads
   * - ``detector_offset_s``
     - ``e_0 - e_s``
     - both edge latches, the phase detector and the pump with injection on, fed by the bias cell,
       with ``vctrl`` held at the lock point's value, divided edges 0, 1 and 2 ps late (widened
       until the charge changes sign): the net charge over one reference period, the quiet
       current included, is zero at ``e_0``. Files written before this run existed hold none
   * - ``phase_ok_early_s``, ``phase_ok_late_s``, ``reset_pulse_s``
     - ``w_early``, ``w_late`` and ``t_rst``
     - both edge latches, the phase detector and the pump, errors of 18, 28 and 38 ps either way;
       each window edge lies halfway between the largest error passed and the smallest blocked
   * - ``pump_v``, ``pump_up_a``, ``pump_dn_a``, ``pump_up_inj_a``, ``pump_dn_inj_a``
     - ``I_up`` and ``I_dn``, injection off and on
     - the pump fed by the bias cell, at dc, at 0.20, 0.325 and 0.45 V
   * - ``clamp_siemens``, ``window_low_v``, ``window_mid_v``, ``window_high_v``
     - ``G`` and ``V_w``
     - the same run, each hold on in turn over 0.15 to 0.50 V, and the bias cell's outputs
   * - ``filter_r_ohm``, ``filter_c1_f``, ``filter_c2_f``
     - ``R``, ``C1``, ``C2``
     - the loop filter cell at the corner's ``rscale``, ``cscale`` and ``cwire``, with the wire
       load on ``vctrl``
   * - ``bias_start_s``
     - time from ``bias_en`` to a running oscillator
     - bias cell, band DAC and V-to-I into the oscillator's mirror, the tuning current within 2% of
       its final value

Results
-------

The figures of this section are model figures, with the parameters from schematic block runs at
the same corner, from the ``model`` bench in the sign-off run of the datasheet (a clean clone of commit
6dfbde9). The lock point and
the runs after it are at N = 16 and 250 MHz. The lock time, the slope of D at the lock point and
the mismatch rows of the specification are in the datasheet, section Results, and are not repeated
here.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - tt
     - ss
     - ff
   * - detuning at the lock point (``delta_ps``)
     - 1.56 ps
     - 1.96 ps
     - 0.98 ps
   * - injection point in lock (``tphi_lock_ps``)
     - -8.50 ps
     - -12.23 ps
     - -6.38 ps
   * - detector's zero (``detector_zero_tphi_ps``)
     - -6.98 ps
     - -9.86 ps
     - -5.21 ps
   * - zero-charge error of the detector and pump (``balance_zero_ps``)
     - 1.51 ps
     - 2.30 ps
     - 1.16 ps
   * - distance to the foot of D (``foot_distance_ps``)
     - 7.49 ps
     - 7.77 ps
     - 2.59 ps
   * - injection enable: lowest t_phi, cycles to settle within 1 ps
     - -10.61 ps, 17
     - -16.82 ps, 87
     - -7.36 ps, 0
   * - lowest t_phi from a start 60 ps late, 60 ps early (both lock)
     - -47.41 ps, -24.13 ps
     - -53.94 ps, -18.01 ps
     - -25.81 ps, -27.78 ps
   * - largest pole, injection on and off
     - 0.978, 0.961
     - 0.988, 0.965
     - 0.966, 0.950
   * - deterministic jitter, nominal (``dj_model_pp_ps``)
     - 1.46 ps
     - 1.84 ps
     - 0.92 ps
   * - slope of D at the lock point, least seed (``slope_mismatch_min``)
     - 0.120
     - 0.204
     - -0.062
   * - pump offset, worst of 20 seeds at three ``vctrl`` points, injection off or on
     - 6.93 ps
     - 10.92 ps
     - 6.80 ps
   * - current left in the dummy buffer's sink at the window ends, least seed
     - 0.00 uA
     - 0.01 uA
     - 0.00 uA

The pump offset misses the plan's 2 ps budget at every corner, by 4.8 to 8.9 ps. It stands pending
as ``review_pump_offset``, whose entry gives the attempts that were not landed. That figure is the
DC currents' mismatch over the reset pulse, and the nominal detector and pump add their transient
zero of 1.2 to 2.3 ps on top of it. At ff two seeds lock in the trough of D ahead of its rise,
where its slope is negative (pending ``foot_distance_mismatch``). The dummy buffer's
sink runs dry at a window end with some seeds at every corner, so the dummy node does not follow
``vctrl`` there (pending ``review_dummy_buffer`` and ``review_buffer_headroom``). Every seed's
detector paths and pump copy ran at every corner. The deterministic jitter of the transistor loop,
which the specification judges, is in the datasheet, section Results (``loop`` bench of the same
sign-off run).

The drift row is a miss at tt: a code picked from the tuning at -40 C leaves -91.3% of the fine
range at 125 C (the target lies beyond the window), and one picked at 125 C leaves -44.6% at
-40 C, and the model locks in neither case (datasheet, section Results, pending ``drift_lock``,
and the design note "Model: the fine range does not cover the temperature drift").

``make model`` runs the model from cold start at tt with the control logic at N = 16 and 12
(``MODE=16`` or ``MODE=12`` for one), from ``tests/cases/model_tt.json``, and writes
``build/model/model_start_n16.png`` (and ``n12``) with the start-up and the model's response to
a 20 ps reference step, the tables behind them and their record. The transistors'
step response is overlaid from ``tests/cases/step_response_tt.csv`` where that table exists.
