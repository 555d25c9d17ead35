Design review
=============

The architecture plan was reviewed before design by reading only, against the specification, and
then a second time by working the cases below through the plan and the specification; nothing of
either review was simulated. Each finding was checked against the plan's own equations. The table
keeps the failing case, its severity, the fix (or the reason for none) and the test or run that
covers it. A finding whose test belongs to a part not built yet stands in ``signoff/pending`` under
that part's key until the part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Injection into both ramp nodes: a pulse arriving just before ``ramp_a`` starts hits
       ``ramp_b`` near its threshold and costs tens of picoseconds instead of about 1.5 ps, in 11 to
       34% of cycles at tt with 2 ps offset and 2.5 ps rms noise.
     - serious
     - Both ramp nodes carry an identical injection NMOS; only the one on ``ramp_a`` is driven, the
       gate on ``ramp_b`` is tied to ``vss``.
     - ``inj`` bench: D(t_phi) from -30 to +60 ps, ``d_early_ps`` and ``inj_monotonic``; ``loop``
       bench starts 60 ps early.
   * - R2
     - Enabling injection at zero detuning walks the pulse early, and with 40 uA the injection-on
       tracking loop takes 80 (tt) to 170 (ss) cycles per time constant.
     - serious
     - With R1 an early pulse is harmless; the pump current rises by four with ``inj_en``.
     - ``model`` bench at every corner: ``enable_tphi_min_ps`` and ``enable_settle_cycles`` of the
       injection-enable transient, and ``loops_stable`` (largest pole of the linearised loop with
       injection on and off inside the unit circle), sign-off run of commit bfc34da.
   * - R3
     - The replica path missed the delay from the ramp start to the retimer output, so the lock
       point moves by about 3 ps over corners.
     - serious
     - The replica path carries a dummy injection gate, a copy of the loaded ``outp`` node, a copy of
       the retimer and the same ``edge_latch``. The trim delay is an ``edge_latch`` in the injection
       path, which matches the replica's first ``edge_latch`` at every corner
       (``doc/notes/loop-lock-point.md``).
     - ``loop`` bench prints ``tphi_ps`` and ``tphi_min_ps`` and the replica delay; ``make
       crossings`` runs the ``pulse`` bench's replica and edge-latch delays at the crossings
       (the Corner crossings record, ``records/crossings``).
   * - R4
     - Kit flip-flops would be clocked by a 6 to 14 ps pulse and could miss or randomly capture.
     - serious
     - ``edge_latch`` turns the short edge into a full-width edge on both detector inputs.
     - ``pfd`` bench: both inputs through ``edge_latch`` with the shortest pulse, errors of +/-5,
       +/-20, +/-40 and +/-200 ps at tt, ss and ff.
   * - R5
     - Count quantisation and DAC mismatch ignored in the band-search margin; at ss near 4.5 GHz a
       band top can miss the target.
     - serious
     - Fine range 2.5 LSB (about 1.5 steps of overlap); overlap at least margin plus two counts plus
       0.1%; DAC unit sized for its MSB carry.
     - ``osc`` bench prints the least step and overlap in search counts near each ratio's targets;
       ``band_overlap_mismatch`` row (pending).
   * - R6
     - Five search counts cannot tell a legitimate end code from band fail, and a dead oscillator
       passes every step.
     - serious
     - One more count at code 0 or 31, and a floor of half the target on every count with
       ``vctrl`` clamped towards mid-window. The end count at code 0 with ``hold_low`` has no
       floor, since a wider fine range can put it far below half the target while code 0 still
       reaches the target.
     - ``logic`` bench cases ``every_band_too_fast``, ``every_band_too_slow``, ``dead_oscillator``,
       ``oscillator_below_half_target``, ``end_code_0``, ``end_code_31`` and
       ``oscillator_stops_in_search``, sign-off run of commit bfc34da; ``end_code_zero_slow_bottom``
       in the ``logic`` bench at tt through ``signoff sim``, not yet in a sign-off run.
   * - R7
     - A start 60 ps early could lock on the wrong ramp.
     - serious
     - Removed by R1; the loop run starts with the reference early.
     - ``loop`` bench at every corner starts 60 ps early; the model's start from +/-60 ps is
       pending (``model``).
   * - R8
     - The closed transistor loop cannot run in CI at every corner.
     - serious
     - The CPU time per reference cycle was measured first: about 18 to 19 s at tt with the
       whole transistor loop (``loop`` bench, ``cpu_s_per_cycle``), so a 30-cycle run to settling
       takes about 10 minutes and the CI ``loop`` bench is the whole transistor loop; the two-run
       substitute is not needed.
     - ``loop`` bench prints ``cpu_s_per_cycle``; ``make loop CORNER=tt`` records the whole run.
   * - R9
     - The injection budget lines did not fit together (beta 0.5, t_p 14 ps, t_phi 6 ps gives 6.5 ps).
     - serious
     - One controlling line, beta * (t_phi,max + t_p / 2) at most 3.5 ps with beta at least 0.21.
     - ``model`` bench prints ``delta_ps`` and ``slope_lock`` at every corner, sign-off run of commit bfc34da; the DJ rows
       hold it on transistors.
   * - R10
     - One ``phase_ok`` miss would restart the sequence.
     - serious
     - 30 ps window, loss of lock on 4 misses in 16 cycles or a count miss.
     - ``logic`` bench cases ``isolated_phase_ok_misses`` (lock holds) and ``phase_ok_burst``
       (4 misses in 16 cycles restarted the sequence), sign-off run of commit bfc34da. Since Q5
       below a loss of lock returns to tracking at the band in use instead.
   * - R11
     - The counting clock can run faster than stated (``div4`` near 2.1 GHz at ff).
     - minor
     - The flow constrains ``div4`` at the fast corner's fmax / 4 plus 10%: 10.83 GHz at ff and
       125 C, so 335.8 ps (``flow/constraint.sdc``).
     - ``flow`` bench: at the landing of the layout step the slow corner's setup slack was
       -0.133 ns in the ``div4`` counter; since F1 below every flow row is met (+0.072 ns setup
       at the slow corner, commit 6cc93f9).
   * - R12
     - The tracking step was too short at the slow corner.
     - minor
     - Up to 200 tracking cycles; worst total 624 cycles (2.50 us). As built the logic reads the
       second qualification count 4 cycles after its window closes, so the worst sequence is 628
       cycles (2.51 us at 250 MHz). Since Q6 below the limit is 300 cycles and the worst sequence
       728 cycles (2.91 us).
     - ``lock_time`` row: the logic in Icarus closed around the model, worst of N = 12 and 16 at
       250 and 281.25 MHz at every corner, sign-off run of commit bfc34da.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - An exact count across the ``div4`` synchroniser reads 127 or 129 in a perfect lock, so a
       healthy lock restarts and a start-up can be blocked.
     - serious
     - Lock qualification and loss detection accept one count either way; ``doc/control.rst``.
     - ``logic`` bench case ``jittered_window_edges`` (lock windows read 127, 128 and 129 and lock
       holds), sign-off run of commit bfc34da, where a planted fault that accepted only an exact
       count failed it; that fault was replaced under Q5 below.
   * - S2
     - ``phase_ok`` as "UP and DN low 30 ps after the reference edge" is blind to any early divided
       edge.
     - serious
     - Two samples in the phase detector: late divided edge and early divided edge each clear it.
     - ``pfd`` bench, both signs at +/-5, +/-20, +/-40 and +/-200 ps at tt, ss and ff, kept as the
       project's own row ``pfd_both_signs``.
   * - S3
     - Both ramps high is a stable dead state that power-up can enter and restart cannot clear.
     - serious
     - While ``bias_en`` is low a small NMOS holds ``ramp_b`` at ``vss`` (a matching off device on
       ``ramp_a``), and the bias cell removes the tuning current.
     - ``osc`` bench start from both ramps high, then ``bias_en``, kept as the project's own row
       ``osc_dead_state_start``.
   * - S4
     - A search at the window bottom can leave no room to tune down, so later drift breaks DJ.
     - serious
     - Search with ``vctrl`` clamped towards mid-window and size the fine range for drift;
       ``doc/control.rst``.
     - ``model`` bench at tt: the code picked from the tuning at -40 C locked with the tuning at
       125 C and the other way, row ``drift_lock``. It does not hold: the oscillator moves by about
       three codes over the temperature range and the window spans about 2.5 codes. A build with a
       fourfold fine range and a floor replica in the V-to-I held it at tt but was not landed
       (``doc/notes/model-drift.md``, fourth part below), and neither was a threefold one, which
       held it at tt but missed the step agreement at ff (21.7%); after these three attempts the
       row stands in ``signoff/pending``.
   * - S5
     - A ten-cycle run reports the DJ and spur of its preset ``vctrl``, not of the settled loop.
     - serious
     - The CI ``loop`` bench is one whole transistor run from the preset start, and takes DJ and
       spur from its last eight cycles after the loop has settled; a ten-cycle substitute, where one
       is ever needed, must start from the interpolated zero-charge ``vctrl``.
     - ``loop`` bench.
   * - S6
     - The step-agreement row compares the model with an oscillator fitted from the same data.
     - serious
     - The 20 ps step is applied in a run on transistors alone. The ``loop`` bench measures the
       model's blocks itself (tuning, injection, detector, pump, filter) and compares the model's
       step response with the transistors' (``doc/notes/loop-step-run.md``).
     - ``step_agreement`` row, ``loop`` bench at every corner. It held at tt and ss in the sign-off
       run of commit bfc34da and missed at ff, where the model ran at another code than the
       transistors. With the model at the transistor run's code, ``loop`` runs at ff and ss
       through ``signoff sim`` give 8.1% and 5.2% (design note "Model: the step response must
       run at the transistor run's code").

Review of the changes made for the first loop
---------------------------------------------

Three changes were made while the first transistor loop was built: the phase detector of the IP's
own devices, the current-steering charge pump with a buffered dummy node, and an ``edge_latch`` in
the injection path with a trim capacitor in the replica path. They were reviewed afterwards by
reading only, against the specification and the plan; nothing of this review was simulated. Each
finding below stands open in ``signoff/pending`` under its key until its test exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The reset pulse (38 ps at tt, about 53 ps at ss) times the pump mismatch (about 9% at the
       window ends) gives 3.4 to 4.8 ps of static phase offset against a budget of 2 ps; with the
       slope of D(t_phi) at the lock point this can take DJ past 5 ps at ss.
     - serious
     - Shorten the reset path (the steered sources need no turn-on time) and hold DN to UP across
       the window, for example by servoing the NMOS bias from the dummy buffer's current.
     - ``model`` bench at tt, ss and ff through ``signoff sim``, commit b06a04e: the pump offset
       of 20 mismatch seeds at three ``vctrl`` points, injection off and on, reaches 17.2, 28.1
       and 16.1 ps against the 2 ps budget. First design attempt, not landed, commit 44b62bf (mirrors as
       series pairs, a 40 uA DN copy leg, wider steering switches, reset path unchanged): 5.14,
       7.95 and 4.33 ps in the same bench, so the case holds and stays pending
       (``review_pump_offset``, design notes "Mismatch runs of the detector paths and the charge
       pump" and "charge_pump: mirror mismatch and the dummy buffer's source").
   * - C2
     - The plan's line Delta = beta * (t_phi + t_p / 2) does not describe the transistors: D(0) is
       about 6 ps at tt, so the lock point has to sit on the rising part of D(t_phi), where the
       slope and the injection bandwidth must still be shown.
     - serious
     - Take D(t_phi) from the injection bench at every corner; set pulse width, injection device
       and trim so that the slope at the lock point is at least 0.21 and Delta at most 3.5 ps over
       the spread of t_phi.
     - The project's own row ``injection_slope``: the slope of D(t_phi) at the model's lock point,
       at least 0.21 at every corner, ``model`` bench in sign-off: 0.436, 0.387 and 0.437 at tt, ss
       and ff in the clean-clone sign-off of commit 59f6a8d. The 20 ps step's decay in the loop
       is held by ``step_agreement``.
   * - C3
     - With injection on, the dummy buffer must carry DN minus UP all the time; at the window ends
       this (about 14 uA at tt) nears its 20 uA source, and with mismatch it can run out, pulling
       the dummy node away from ``vctrl``.
     - serious
     - A class-AB output or a larger source, or the servo of C1.
     - ``model`` bench at tt, ss and ff through ``signoff sim``, commit b06a04e, with 20 seeds:
       the buffer's sink runs out at a window end with 9, 18 and 9 seeds, and at ss for the
       nominal copy at the window top (dummy error up to 288 mV at ff). First design attempt, not
       landed, commit 44b62bf (a 50 uA source): the sink keeps at least 35.2, 25.4 and 33.7 uA at the
       window ends with every seed at tt, ss and ff, and the dummy error there is at most 39, 59
       and 33 mV. Merged with the ``pulse_gen`` resize, the ``model`` bench at ff found no operating
       point in that pump's mismatch run, so the cells went back and the case stands pending
       (``review_dummy_buffer``).
   * - C4
     - The buffer's slvt pmos pair has little headroom at the top of the window at 0.665 V, and
       less when cold.
     - serious
     - A complementary input pair, or a lower window top with the fine range re-derived.
     - ``model`` bench at tt, ss and ff through ``signoff sim``, commit b06a04e: ``vctrl`` from
       0.175 to 0.475 V at -40 C and at the corner's own temperature (at ss the low-supply cold
       case). The nominal copy stays within 0.7 mV of ``vctrl`` near the window top when cold,
       and the seeds reach 268, 200 and 313 mV there, where the buffer runs out as in C3. With
       the 50 uA source of commit 44b62bf the seeds reach 33.2, 33.7 and 32.3 mV there when cold
       and about the same at the corner's own temperature, which points at the buffer's input
       offset under mismatch rather than its headroom. No limit for this error is derived yet
       (pending ``review_buffer_headroom``). The crossings of the landed pump are in the Corner crossings record (``records/crossings``).
   * - C5
     - The injection path (edge_latch, then pulse_gen) and the replica path (pulse_gen, then an
       edge_latch set by a pulse) are not copies of each other; the pulse-set latch slows near its
       minimum set width, and at ff the 5 ps replica pulse is at that limit.
     - minor
     - Done in a changed form (see D1 to D5 below): one edge_latch sets both pulse generators,
       and the replica pulse sets ``pulse_latch``, whose gate is the pulse itself, onto the
       ``outp`` copy. Under mismatch the 6.4 ps pulse at ff still collapsed (seed 108), so the
       ``pulse_gen`` nand stack went to 6 fins a device, which gives 8.8 ps at ff and 12.5 ps at
       tt (design note "pulse_gen: runt pulses under mismatch at ff"). That resize is a first
       attempt, not landed: merged with the pump attempt of C1, the ``loop`` bench at ff stopped on
       a time step too small, so the cell went back.
     - ``pulse`` bench at tt, ss and ff (run outside sign-off, no rows); the ``loop`` bench at ff
       in the sign-off run. After the resize, commit 1d16ac2: ``pulse`` bench at tt and ff
       through ``signoff sim`` (peak 101% of vdd at both), and the detector paths alone at tt,
       ss and ff with 20 seeds, where no seed drops an edge and the least replica pulse peak at
       ff is 96% of vdd (94% with 1.5 times the sigma). The ``loop`` bench has not been run on
       the resize.
   * - C6
     - The ``phase_ok`` window moves by about 30% over corners, since one side is an RC that
       scales with both rscale and cscale; at ff it is near the 24 ps floor.
     - minor
     - Done in a second form (commit 7c3cdee, power-up states in commit ecab4c7): each sample is
       a precharged arbiter between two copies of one path that differ only in their resistor,
       11.7k and 5.85k into the same off device, so the device delays drop out and the window
       is the resistor difference times that capacitance (notes pfd: phase_ok window, pfd:
       phase_ok window at the crossings). The first form, an RC delay on the clock and a chain of
       five rvt inverters on the data, held the three corners but left 20 to 30 ps at the four
       corner crossings and with doubled wire loads.
     - ``pfd`` bench in the sign-off run of commit 05c1cb5 at tt, ss and ff, schematic: rows
       ``phase_ok_window_late`` 21.9 to 28.1 ps and ``phase_ok_window_early`` 21.9 to 26.9 ps,
       met at every corner (datasheet, section Results). The arbiter form first landed at commit
       03d0095 and was withdrawn after the clean-clone sign-off of commit 00dcd09, where the
       ``model`` bench at ff found no operating point in its detector-zero run and the ``loop``
       bench at ff missed its drift limit. Both came from the cell's undefined power-up state
       (review K3).

Review of the replica path change
---------------------------------

The replica path was changed for C5: the injection path's ``edge_latch`` now sets both pulse
generators, and a new cell, ``pulse_latch``, turns the replica pulse into the ``outp`` copy
(``doc/notes/replica-pulse-latch.md``). Before the change was committed it was reviewed against the
specification and a short description of the new paths with their measured delays. The reviewer
worked the cases on paper and on a rebuild of the cells from the stated sizes (its own decks, no
junction areas). An earlier form of the change had one ``edge_latch`` in each path; D3 led to the
shared one. The results of the project's own runs are in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - With t_phi equal to minus the ``pulse_latch`` set delay (8.6 ps at ff) and a 6.4 ps pulse,
       the pulse would end before the ``outp`` edge at ff, where injection does no work.
     - major
     - None yet. The loop at ff locked with ``tphi_ps`` = -1.5 ps, since the detector settles 3.9
       ps off zero there, so the pulse overlaps the ramp start (``loop`` bench at ff, 24 cycles,
       schematic, sign-off run of commit 4d7d804). The slope of D at that point is not shown.
       With the resize of commit 1d16ac2 (not landed, see C5) the pulse at ff is 8.8 ps wide against a ``pulse_latch`` set delay of
       5.5 ps (``pulse`` bench at ff through ``signoff sim``), so it ends about 3 ps after the
       ``outp`` edge even at the replica's own lock point. The model at ff on that commit locks
       at ``tphi_lock_ps`` = -5.35 ps with a slope of 0.64 (``model`` bench through ``signoff
       sim``); the ``loop`` bench has not been run on it.
     - ``loop`` bench at ff in the sign-off run; the slope at the model's lock point is the row
       ``injection_slope`` (C2).
   * - D2
     - A lock point on the foot of D(t_phi) has a slope near beta / 2, which gives about 6 MHz of
       injection bandwidth against the 8 MHz that the plan assumes.
     - major
     - Same case as C2; the slope is taken from the injection sweep at the model's lock point.
     - Row ``injection_slope`` (C2).
   * - D3
     - Random offsets of the unshared stages (two ``edge_latch`` cells ahead of the pulse
       generators, the pulse generator pair, ``pulse_latch`` against the oscillator, the retimers
       and latches after ``outp``) add 1 to 2.7 ps at 1 sigma to the 2 ps static offset budget.
     - major
     - One ``edge_latch`` now sets both pulse generators. The other pairs remain and are to be
       shown with seeds.
     - ``model`` bench at tt, ss and ff through ``signoff sim``, commit b06a04e, 20 seeds: the
       replica-path offset reaches 1.12, 1.69 and 1.41 ps, and the detector paths move the lock
       point by up to 1.30, 1.93 and 1.03 ps. At ff seed 108 drops the replica path
       (``ref_edge`` stops at 0.37 V). The model's ``dj_mismatch`` row misses at tt and ss
       (5.87 and 6.85 ps) and has no figure at ff. With the ``pulse_gen`` resize of commit
       1d16ac2, not landed (see C5), no seed drops an edge. The replica-path offset reaches 1.09, 1.70 and 0.70 ps and
       the lock-point offset 1.27, 1.94 and 0.89 ps (detector paths alone at tt, ss and ff), and
       the ``model`` bench prints ``dj_mismatch_pp_ps`` = 6.43 ps at tt and 6.58 ps at ff over
       all 20 seeds, set by the pump offsets (C1).
   * - D4
     - The description gave a pulse latency shorter than the ``edge_latch`` set delay ahead of it.
     - minor
     - Wrong as stated: the latency was of ``pulse_gen`` alone from the reference, in its own
       bench. The ``pulse`` bench prints the replica's pulse width and set delay at each corner.
     - ``pulse`` bench at tt, ss and ff (``doc/notes/replica-pulse-latch.md``).
   * - D5
     - The replica pulse also drives the 6-fin set gate of ``pulse_latch``, so it is 0.27 to
       0.45 ps later than the injection pulse, with 0.18 ps of spread over corners.
     - minor
     - No fix: the spread is well inside the offset budget and is counted with D3.
     - The D3 run.

Review of the first loop
------------------------

The first whole transistor loop, locked at tt, ss and ff, was reviewed by reading its benches and
sign-off figures against the specification and the plan. Each case below names the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - ``locked`` allowed 5 mV of ``vctrl`` drift over ten cycles, about 8 ps of correction a
       reference cycle at tt, more than the jitter limit.
     - serious
     - ``locked`` now needs the drift over the 8 measured cycles to move the detuning a cycle,
       T_ref * K_v * dv / f, by less than 0.5 ps, a tenth of the jitter limit, with K_v from the
       bench's own preset runs (0.28 mV at tt). The lock run grew from 16 to 20 cycles, because
       at 16 cycles the tail of the loop still moved 0.74 mV (``doc/notes/loop-step-run.md``).
     - ``loop`` bench prints ``vctrl_drift_mv`` and ``drift_ps_per_cycle`` at every corner, sign-off run of commit bfc34da.
   * - L2
     - The highest band at ss and -40 C reaches 4.869 GHz against 4.8 (1.4%), which doubled wire
       loads will take.
     - serious
     - The oscillator and its tuning chain were scaled for random jitter
       (``doc/notes/ico-scale.md``), holding every oscillator row at least 3% inside its limit.
     - ``osc`` bench at every corner and both temperature ends, sign-off run of commit bfc34da.
       With every wire load doubled (``make wireload`` on a clean clone of commit 036aa9e,
       schematic) the highest band at ss and -40 C reaches 5.133 GHz (6.9% inside) and every
       oscillator row keeps at least 6.9%. The ``loop`` bench stops at 2x at every corner in
       its detector measurement (note "loop: detector measurement fails with doubled wire
       loads"), pending as ``wireload_*``.
   * - L3
     - The divider bench runs at 4 GHz only, while the oscillator reaches about 10 GHz at ff (code
       31, window top), where the search's probes run; a divider that drops edges there lets the
       search read low and run away.
     - serious
     - A bench of its own drives the real divider, retimer and ``div4`` load from the oscillator
       at code 31 with ``vctrl`` at the window top, at both ratios.
     - ``divider_top`` row at every corner, at -40 C and 125 C, sign-off run of commit bfc34da. The fastest end is 125 C at
       ff (10.1 GHz) and -40 C at ss.
   * - L4
     - The oscillator carries about 50 uA, so its random jitter may miss the limit.
     - serious
     - The estimate (``doc/noise.rst``) gave 10.1 ps at tt, 98% of it tuning-current noise from the
       bias cell. The bias cell was rebuilt at 16 times its current with a filtered ``nbias``
       (4.4 ps at tt, 5.95 ps at ss, ``doc/notes/noise-bias-fm.md``), then the core and its tuning
       chain were scaled by four at the same current density (``doc/notes/ico-scale.md``).
     - ``rj_rms`` row, ``model`` bench at every corner, sign-off run of commit bfc34da; ``make noise`` writes the phase noise
       by source.
   * - L5
     - The sign-off took 41 minutes and 255 CPU-minutes on one machine, and ``benches/pfd.sp``
       alone up to 16 CPU-minutes a corner, a generated-looking deck with no generator.
     - serious
     - ``benches/pfd.sp`` was rewritten by hand as a ``.control`` loop of one 4 ns run a case
       (``doc/notes/pfd-bench-rewrite.md``), from 490 to about 120 s of CPU at tt. The loop bench
       runs with a 4 ps time-step limit, and the oscillator sweep
       runs the window ends only and skips the bands above the range but the top one.
     - ``.ci/run`` on a clean clone of commit bfc34da: 29 minutes and 183 CPU-minutes, over the
       150 CPU-minutes that the project allows. The oscillator bench then measured in its
       own-temperature run only the codes its rows need and took 50 steps a cycle in its sweep
       (27 to 17 CPU-minutes at ss), the duty and detector runs were shortened and the tests run
       with one linear-algebra thread (``doc/notes/signoff-time.md``). On a clean clone of commit
       8ef1295 it took 33 minutes and 191 CPU-minutes, still over: under full load a
       whole-loop reference cycle costs about 36 CPU-seconds against 26 on an idle machine, the
       loop bench is about 40% of the total, and the model bench with its planted fault, which
       reruns it at every corner, about 30%. Then the reference step went back inside the lock run
       (28.5 whole-loop cycles a corner instead of 34) and the impulse-sensitivity run of the
       random-jitter estimate lost its unkicked twin (43% fewer Newton iterations,
       ``doc/notes/isf-single-run.md``). On a clean clone of commit 0404c39 ``.ci/run`` took
       33 minutes and 158 CPU-minutes, with three other simulations on the machine for most of
       it, and each corner's ``loop`` bench took 23 minutes. On a clean clone of commit 56ca0b3,
       alone on the machine, it took 25 minutes and 136 CPU-minutes, inside the budget, but each
       corner's ``loop`` bench took 16.7 minutes against 15 for a single run. The row
       ``ci_budget`` stood in ``signoff/pending`` for that until, with the decks of Q1 and the two
       whole-loop runs side by side of Q3, ``.ci/run`` on a clean clone of commit 77165bf took
       21.4 minutes and 116 CPU-minutes and each corner's ``loop`` bench 14.0 to 14.2 minutes.
   * - L6
     - D(t_phi) has a flat foot, slightly non-monotonic, that starts a few ps before the lock
       points.
     - serious
     - The model interpolates the measured D(t_phi) with its foot (``doc/model.rst``). The foot is
       the last t_phi at which D is within 0.5 ps of its early value.
     - ``loop`` bench prints ``foot_ps`` and ``foot_distance_ps`` (the transistor lock point's
       distance to the foot) and the ``model`` bench the model's, at every corner, sign-off run of commit bfc34da.
       With 20 mismatch seeds the ``model`` bench prints ``foot_distance_min_ps``, held above
       zero by the project's own row ``foot_distance_mismatch``: -0.13 ps at tt, 11.04 ps at ss,
       none at ff (seed 108 drops the replica path), through ``signoff sim`` on commit b06a04e;
       the row stands in ``signoff/pending``. On commit 1d16ac2 (not landed, see C5), where no seed drops an edge, the
       ``model`` bench prints -0.03 ps at tt and 15.45 ps at ff.
   * - L7
     - ``benches/loop.py`` loaded ``benches/osc.py`` by its file path, and two benches repeated the
       tuning-chain netlist.
     - minor
     - The tuning chain and its frequency measurement are in ``tyrinjectclock/tuning.py``, and the
       block measurements that the model needs in ``tyrinjectclock/blocks.py``; the oscillator,
       injection, divider, loop, model and noise benches share them.
     - Every bench above in the sign-off run.

Review of the planned drift change
----------------------------------

The change planned for S4 (a fourfold V-to-I with a floor replica on a filtered ``vlow`` tap, the
band DAC offset cut to two units and the pump currents cut by four) was reviewed as a plan before it
was built, against the specification and the architecture plan, by hand calculation and a few
ngspice operating points of the kit's devices. The build that followed did not land
(``doc/notes/model-drift.md``); the first fault's fix is in the landed logic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - At ff, 0.735 V, 125 C and N = 12, code 0 at mid-window lies above the 3.0 GHz target, so
       the search ends at code 0. The end-code check with ``hold_low`` then runs code 0 on the two
       offset units alone, 1.0 to 1.4 GHz or 48 to 67 counts against a dead-oscillator floor of
       72, so a live oscillator sets band fail and lock never asserts.
     - serious
     - The dead-oscillator test applies to counts taken with ``hold_mid`` only, and the code-0
       check passes on any nonzero count at or below the target (``rtl/control.sv``).
     - ``logic`` bench case ``end_code_zero_slow_bottom``, which fails on the old rule. On the
       build of the change the ``model`` bench at ff missed lock at N = 12 and 250 MHz with the
       old rule.
   * - T2
     - Pump sources of 4 and 12 fins at 2.5 uA a fin give a UP minus DN sigma of 6.8% with
       injection on, about 3.4 ps of static offset for the worst of 20 seeds over the 25 ps reset
       overlap against the 2 ps budget.
     - minor
     - Keep 16 and 48 fins at a quarter of the current density. The build did so, and its
       ``pump`` bench at tt gave at most 9.5% UP minus DN over the window with injection on.
     - Not landed; the 20-seed spread stays under ``review_pump_offset``.

Review of the whole-loop decks, the settled loop run, the logic's recovery and the noise estimate
-------------------------------------------------------------------------------------------------

The landed design (commit 288dbd0) was reviewed from loop runs outside CI and scratch copies of
the failing deck (Q1), by reading the loop bench and the model against the model's parameter files
(Q2, Q3), from runs of the project's cocotb harness around the model in Icarus with cases added in
a scratch copy (Q4 to Q7), and by reading the noise estimate (Q8, Q9). The architecture plan was
revised for them in its sections Ports of the IP, Start-up and Verification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - Q1
     - Two loop runs outside CI with a reference of 45% and 55% duty and 30 ps edges stopped on a
       time step too small at 36.8 ns (ss) and 32.3 ns (ff); scratch copies of the ff deck stopped
       on a rising-edge breakpoint of the piecewise-linear reference whatever else was changed,
       and ran through with a squared sine as the reference. ``loop_n12_250`` and ``loop_n16_281``
       had no figure for the same reason.
     - serious
     - Cause: the reference's breakpoints, where ngspice restarts first-order integration with a
       tenth of the last step and the rising edge did not converge. No whole-loop or model deck
       has a breakpoint inside its run: the loop reference is a squared sine with smooth phase
       steps (``sources.Clock``), single edges are tanh edges (``sources.Edges``), each squared by
       the bench's own buffer of ``benches/drivers.sp``; kit cells only as merged loads with no
       node without capacitance (``ngspice.merged_kit_cells``); no deck carries ``cshunt``. The new
       decks showed three faults that the breakpoints had hidden, each fixed: the detector's
       latches and the divider's counter left between states by the operating point (now preset
       by ``.ic``), and a 4 ps time-step limit that narrowed the ff injection pulse (the whole
       loop runs at 2 ps, the model's injection and detector-path decks at 1 ps). Notes Simulation
       time of the whole loop and Model decks: sources without breakpoints.
     - ``loop`` bench at tt, ss and ff in the sign-off run (clean-clone sign-off of commit 77165bf); the 45% and 55% duty,
       30 ps edge runs at ss and ff and the ``make loop`` runs at ff, N = 12 at 250 MHz (counter
       preset, first interval 13 periods, 12 after) and N = 16 at 281.25 MHz, all through to their
       end and locked (README, section Loop at N = 12, at 281.25 MHz and with a slow reference);
       ``tests/test_model_decks.py`` checks that no model deck has a pwl or pulse source,
       ``cshunt`` or an unmerged kit cell.
   * - Q2
     - With injection on the tracking loop settles in 20 to 60 reference cycles and the 60 ps
       start leaves 16 to 24 fC on the filter, so the run was judged 1 to 2 ps from its settled
       lock point (worked by hand, not simulated).
     - medium
     - The filter's capacitors start at the model's settled state for the same code and corner,
       less the model's own pull-in charge from the same start, as an offset on the transistors'
       free-running ``vctrl`` in the whole loop; 22 lock cycles, since the ss pull-in reached into
       the measured cycles at 18. The bench prints the judged mean detector error against the
       model's settled value (``phase_error_ps``, ``model_phase_error_ps``). Note Loop bench:
       settled start and the first-cycle correction.
     - ``loop`` bench at every corner (clean-clone sign-off of commit 77165bf): judged mean detector error -2.06, -2.63 and -2.37 ps at tt, ss and ff against the
       model's settled 0.09, 0.10 and -1.60 ps; locked from cycle 2, 3 and 2; ``vctrl`` drift 0.04, 0.03 and
       0.31 ps of detuning a cycle. The transistors settle 0.7 to
       4.9 ps below the model's lock point (branch runs of commit 386e18b), a model error that
       stays open under the first-cycle row of Q3.
   * - Q3
     - ``step_error_pct`` cannot see a wrong injection gain: with D's slope about the lock point
       scaled to 0.6 of the model's, the row still passed (17.1%) against the tt transistor step,
       although that model's random jitter would be 3.08 ps.
     - serious
     - Once the 20 ps step has settled, a second step of 4 ps (about t_p/2) in a step run that
       starts from the settled preset beside the lock run; the first-cycle correction 1 - e1/e0 of
       transistors and model (same sequence, the bench's filter and pump; the injection's and the
       tracking loop's shares printed apart) is held within 0.05 by the own row
       ``first_cycle_correction_diff``. The bench is two whole runs side by side, 8.5 to 9.3
       minutes at every corner (branch runs) against 16.7 for the one run before.
     - ``loop`` bench at every corner (clean-clone sign-off of commit 77165bf): 1 - e1/e0 of 0.751, 0.514 and 0.755 on transistors against
       0.717, 0.467 and 0.702 in the model at tt, ss and ff, differences 0.034 and 0.047 met and
       0.053 at ff unmet; at ff 0.069 with the model's injection decks at 2 ps and 0.086 with the
       whole loop at 1.5 ps, so the row stands in ``signoff/pending`` after three attempts
       with its best figure 0.053, cause not found. ``step_error_pct`` 2.67, 6.16 and 4.36%.
   * - Q4
     - With ``ref_clk`` held low for 2 us in lock (tt, N = 16, code 11) and ``div4`` running,
       ``lock`` and ``inj_en`` stayed 1 and the state LOCKED for the whole 2 us, since every flop
       of the sequencer runs on ``ref_clk``.
     - serious
     - A watchdog in the ``div4`` domain gates ``lock`` low after 64 ``div4`` cycles without a
       reference toggle, sets loss of lock and the sticky reference-lost bit, and holds the
       sequencer in bias until the reference returns; it then tracks at the band in use, or
       searches where no band has tracked yet (``rtl/control.sv``, ``doc/control.rst``).
     - ``logic`` bench cases ``reference_stops_in_lock_n16`` and ``_n12`` (lock falls 67 ``div4``
       cycles after the last edge; relock at the same band 225 and 147 reference cycles after the
       reference returns), ``reference_stops_in_search`` and ``every_band_too_slow``; own row
       ``reference_lost_drop`` 67 against at most 68 (64 counted, two synchroniser stages, a
       compare stage and one for a missed first stage). Logic bench, commit c083ec4 and the sign-off run of commit 77165bf.
   * - Q5
     - One ``phase_ok`` miss 60 cycles into qualification gave lock 3.766 us after reset release;
       a 4-miss burst in lock kept ``lock`` low for 1.89 us and swept the band 11, 16, 8, 12, 10, 11
       with ``clk_out`` between 3.499 and 4.835 GHz under live lanes.
     - serious
     - A miss in qualification, a count off by more than one, or a loss of lock returns to
       tracking with injection off at the band in use; only a tracking timeout, a count more than
       32 from 8N (beyond any band's fine range in the three parameter files, widest 29.7 counts)
       or a CTRL or BAND write runs the search.
     - ``logic`` bench cases ``phase_ok_burst`` (relock 116 cycles, 0.464 us, after the burst at
       band 11, ``clk_out`` 3.997 to 4.003 GHz), ``phase_ok_miss_in_qualification`` (lock 2.258 us
       after reset release), counts two and 34 high in lock and in qualification; own row
       ``relock_after_burst`` 116 against at most 400 cycles (tracking limit 300, injection settle
       32, qualification 64, read-back 4). The planted fault
       ``tests/faults/logic_loss_of_lock_searches.patch`` (a loss of lock searches from code 16
       again) fails the logic bench in two cases. Logic bench, commit c083ec4 and the sign-off run of commit 77165bf.
   * - Q6
     - At ss, N = 12, 281.25 MHz tracking took 197 of its 200 cycles; with the ``phase_ok``
       window's early edge at 20 ps six timeouts followed, each re-running the same search, and the
       IP never locked in 10.7 us with neither band fail nor loss of lock set.
     - serious
     - Tracking limit 300 cycles (the plan's Start-up table says 200: the limit was lengthened, one
       of the fixes the review named), a sticky tracking-timeout bit, and the lock-time budget
       recomputed: 728 cycles, 2.91 us at 250 MHz, 734 cycles (2.94 us) with the reset
       synchroniser and an N = 12 CTRL write; 631 cycles (2.52 us) with the worst measured
       tracking time.
     - ``logic`` bench cases ``tracking_*`` over the three parameter files, both ratios, both
       reference ends and the window at 20 and 30 ps (worst 203 cycles at ss, N = 12,
       281.25 MHz, 20 ps) and ``tracking_timeout`` (bit set, search rerun, lock); own row
       ``tracking_share`` 0.677 against at most 0.75. Logic bench, commit c083ec4 and the sign-off run of commit 77165bf.
   * - Q7
     - On a ratio write the ``ratio16`` pin changed one reference cycle before ``lock`` and
       ``inj_en`` dropped, so the divider ran at the new ratio with injection on and lock high.
     - minor
     - ``ratio16`` is a flop that changes on the same edge as ``lock`` and ``inj_en``.
     - ``logic`` bench case ``ratio_write_in_lock`` (all three change at cycle 489). Logic bench,
       commit c083ec4 and the sign-off run of commit 77165bf.
   * - Q8
     - ``linearity()`` counted the ratios of doubled to single kicks and never limited them (a
       ratio of -1 still gave a figure); only the ramps were checked, though ``sharp_a`` has the
       largest impulse sensitivity (4.11 ps/fC rms against 3.76 on ``ramp_a`` at tt), and
       ``seb_a``, ``seb_b`` were held but not sensed, so the noise of the ``Nsecond_*`` devices was
       zero by construction.
     - medium
     - Kicks of twice the charge on ``lat_a`` and ``sharp_a`` at every phase and on the ramps at
       every other phase, each one period after its small kick; a ratio more than 20% from one, or
       a checked node without a ratio, fails the estimate (for a delay a q + b q^2 a ratio of 1.2
       puts the small kick's sensitivity a quarter off). ``seb_a`` is kicked and sensed, ``seb_b``
       mirrored half a period later. Making the check able to fail showed five faults of the
       estimate itself, each fixed (edges read by their own time, settled edges only, larger kicks
       at the same phase, smooth charge steps through 1 aF instead of piecewise-linear currents, a
       1.5 ps step at ff with a 5 fs edge-scatter check); note Impulse-sensitivity linearity check
       that could not fail.
     - ``noise`` bench at ss, ff and tt, commit 8c7c05a: worst ratios 1.081, 0.934 and 0.933 (all
       on ``lat_a``); the ``model`` bench prints ``rj_linearity_worst_ratio`` (1.076, 1.066 and 0.929
       at ss, ff and tt, same commit). Tests in ``tests/test_noise.py``: a quadratic or wrong-sign
       kick response fails the estimate, scattered edges fail it.
   * - Q9
     - ``doc/noise.rst`` described the oscillator before it was scaled by four (4.40, 5.95 and
       4.51 ps) while the sign-off printed 2.79, 2.35 and 2.71 ps.
     - medium
     - The document's results rewritten from one run of the noise bench at ss, ff and tt, with
       the estimate at ten times every device's flicker coefficients as a sensitivity, since the
       kit's model cards set no noise parameters.
     - ``noise`` bench, commit 8c7c05a: 2.80, 2.31 and 2.69 ps at tt, ss and ff; free core
       -83.6, -81.8 and -84.6 dBc/Hz at 1 MHz; flicker ten times: 2.88 ps at tt.

Review of the amended plan: tracking limit and two-run loop bench
-----------------------------------------------------------------

Two changes of the architecture plan came with Q2, Q3 and Q6: the tracking limit of 300 cycles
instead of the Start-up table's 200, with the new status bits and watchdog, and the ``loop`` bench
as a lock run and a step run side by side from the model's settled filter instead of one whole
run. They were reviewed after they were built, against the specification and the plan only, by
hand calculation, without the code or a simulator; the outcomes were then read against
``rtl/control.sv`` and the bench runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The preset filter start can hide a loop that does not settle: with a tracking time
       constant of 60 cycles a 22-cycle lock run sees 1.1 time constants. A transistor loop whose
       static offset were 4 ps instead of 2 would settle at 5.5 ps of deterministic jitter but
       read 4.93 ps over cycles 13 to 20, and the start state comes from the model alone, while
       the transistors settle 0.7 to 4.9 ps from the model's lock point (Q2).
     - serious
     - Landed with M4: the lock run and the step run are preset either side of the model's
       settled filter, and their drifts give the transistors' own settled point and pole, at
       which deterministic jitter and spur are judged when worse than the lock run's.
     - ``loop`` bench, rows ``dj_pp``, ``ref_spur`` and ``lock_point_difference`` (M2, M4).
   * - V2
     - The lock-time budget of 734 cycles against 750 at 250 MHz leaves no room for a
       ``phase_ok`` miss in qualification: a miss in the last qualification cycle after the worst
       measured tracking (203 cycles) gives 749 cycles (2.996 us), and one retry at the 300-cycle
       limit 846 cycles (3.38 us).
     - medium
     - Open. The ``lock_time`` row is met (1.93, 2.13 and 1.90 us, model bench, no retry). Proposed:
       a limit of 272 cycles (203 / 0.75), retries counted in the model bench's lock time, or a
       shorter tracking time.
     - Pending row ``review_lock_retry``.
   * - V3
     - The watchdog's crossing: the review supposed that the returning reference clears the
       watchdog's flag at once, so that ``lock`` pulses high for 2 to 5 ns before the frozen lock
       flop clears, that the open count window reads about 60 counts too many and starts a
       search, and that tracking restarts from a railed ``vctrl``.
     - medium
     - No change: as built the flag stays set until the reference domain answers with
       ``reference_held``, which rises on the same reference edge on which the lock flop clears,
       and the flag falls two ``div4`` edges later (``rtl/control.sv``, read); the sequencer
       restarts from bias, whose wait clamps ``vctrl`` towards mid-window before tracking
       (``doc/control.rst``); loss of lock is set where the IP was locked.
     - ``logic`` bench cases ``reference_stops_in_lock_n16`` and ``_n12``: tracking at the band in
       use 20 cycles after the reference returns, no search (sign-off run of commit 77165bf).
       Whether ``lock`` glitches is not checked by a case.
   * - V4
     - The count outside a band's reach (more than 32 counts from 8N) never fires for the drift
       of 2.7 codes against a fine range of 2.5 codes (about 17 counts beyond the band edge),
       so such a drift relocks through a loss of lock and a 300-cycle tracking timeout, about
       1028 cycles (4.1 us), and the timeout bit names the wrong cause.
     - minor
     - Open, tied to ``drift_lock`` (unmet). Proposed: after a count miss, a count with
       ``hold_high`` or ``hold_low`` as in the end-code check, searching where the clamped count
       cannot reach 8N.
     - Pending row ``review_band_reach``.
   * - V5
     - The status register: band fail not sticky, no clearing rule, a lost reference that leaves
       loss of lock clear, nine states in three bits, no bit for the planned window-end flag.
     - minor
     - No change: as built band fail, loss of lock, tracking timeout and reference lost are
       sticky and cleared by writing a one (``doc/control.rst``, register table); the end-code
       check reads as search in the state field; the window-end comparators are not built.
     - ``logic`` bench cases on the sticky bits (sign-off run of commit 77165bf).


Review of the corners: pump offset, reset pulse, dummy node, phase_ok window, wire loads
-----------------------------------------------------------------------------------------

The landed design of commit 93b0e0f was reviewed by reading its netlists and with scratch decks of
the detector and the pump (K1 to K5); the architecture plan was revised for them in its sections
Blocks, Injection and the tracking loop, and Budgets. The revised plan was then reviewed against
the specification alone, by hand calculation, without the netlists or a simulator, while the
changes were being built (K6 to K11); those outcomes were read against the built cells and their
runs afterwards. Figures below are from ``signoff sim`` runs of single benches on commit 0c06db6
(schematic; the model bench's figures are model figures from transistor block runs) unless a
run or a later commit is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - K1
     - The pump's static offset is the UP/DN mismatch times the detector's reset pulse. The reset
       pulse was 44.5 ps at tt, 64.9 ps at ss and 81 ps at ss with doubled wire loads against the
       plan's 25 ps, and the mismatch 12.5%, 9.2% and 16.3% one sigma plus a slope over the
       window; together 17.2 and 28.1 ps, which set ``dj_mismatch``.
     - serious
     - Detector side, landed: the nand drives the reset devices without the two delay inverters,
       ``dn`` comes from ``d_q`` through its own inverter and driver (the transmission gate on
       ``d_qb`` left a 40 ps tail that cut DN short under the short pulse), and the latches, the
       held flop and the precharge chain have a defined power-up state (note pfd: short reset
       pulse). Pump side, first attempt not landed: the plan's DN trim from the dummy node
       (branch trim14, commit 213dc35) gave a worst offset of 1.98 ps at tt, but its mismatch run
       found no operating point at ss and ff and it absorbs the planted pump fault (note
       charge_pump: DN trim from the dummy node).
     - ``pfd`` bench (commit ecab4c7): reset pulse UP/DN 18.4/19.0 ps (tt), 25.5/27.1 ps (ss),
       13.8/14.4 ps (ff), 31.7/32.4 ps at ss with doubled wire loads, ``pfd_both_signs`` met at
       every corner. ``model`` bench: ``reset_pulse_ps`` 17.5, 24.3 and 13.1 ps; pump offset 6.9,
       10.9 and 6.8 ps against 2 (pending ``review_pump_offset``); ``dj_mismatch`` 4.76 (tt),
       5.13 (ss, unmet) and 4.23 ps (ff); ``foot_distance_mismatch`` 5.08, 16.06 and 20.88 ps,
       met at every corner. With the pulse generator's width stage on device loads (K5, commit
       9f7b0d8): ``dj_mismatch`` 4.89, 4.86 and 4.61 ps, met at every corner, and
       ``foot_distance_mismatch`` 5.52, 16.94 and 20.97 ps; the pump offset is unchanged.
   * - K2
     - The dummy buffer's 20 uA source is smaller than DN minus UP with injection on (about 33 uA
       at ss and 0.45 V for the nominal copy), so its sink runs dry.
     - serious
     - Open on main: it goes with K1's trim, which replaces the buffer; in the attempt the dummy
       node stayed within 2.4 mV of ``vctrl`` over the window with every seed at tt and the
       trim's output kept 78 mV of headroom. A 50 uA buffer source on the landed pump, not
       landed, took the error near the window top at ss from 144 to 28 mV but left the sink dry
       with three seeds at the ss window top (note charge_pump: a 50 uA dummy buffer source on
       the landed pump).
     - ``model`` bench: ``dummy_sink_min_ua`` 0.00 (tt, ff) and 0.01 (ss); pending
       ``review_dummy_buffer`` and ``review_buffer_headroom`` after three attempts.
   * - K3
     - The ``phase_ok`` window is the small difference of an RC delay and a chain of five 1-fin
       stages, so it leaves 20 to 30 ps with doubled wire loads and at the crossings.
     - serious
     - Landed: each sample a precharged symmetric arbiter racing two matched paths, 11.7k and
       5.85k into the same 240-fin off device, so device delays and setup time drop out (notes
       pfd: phase_ok window, pfd: phase_ok window at the crossings). The two ff failures that
       stopped its first landing (no operating point in the model's detector-zero run, the ff
       loop's drift) came from the cell's undefined power-up state and are gone.
     - ``pfd`` bench: window edges 24.4/25.6 (tt), 28.1/26.9 (ss), 21.9/21.9 ps (ff); 29.4 ps
       at ss and 23.1 ps at ff with doubled wire loads; ``make crossings`` (below) in all four
       cases; ``loop`` bench at every corner locked with ``phase_ok`` high.
   * - K4
     - The planted pump fault errors instead of failing: the model bench's mismatch run stops on
       the patched pump before ``lock_time`` prints.
     - serious
     - Landed: each drive state of the pump's mismatch run runs every copy at once, and where
       that run finds no operating point, each copy again in a run of its own; a copy that fails
       there too is printed with its reason and counted (``pump_copies_failed``), and the worst
       figures over the seeds are then left out rather than given over the rest. The first form,
       on the DN trim attempt (branch trim14, not landed), was absorbed by the trim and did not
       move ``lock_time`` (1.958 us at tt).
     - ``model`` bench at ss through ``signoff sim`` on a patched copy of the working tree
       after commit b9bb373: the run of all copies in the dummy state found no operating point,
       each copy alone did (``pump_copies_failed = 0``), and the bench went on to
       ``lock_time`` 6 us (both N = 16 cases unlocked within 1500 cycles) against 3 us, so the
       fault moves the row from pass to fail. Unit test: a copy that fails alone is named with
       its reason and the others keep their tables. The sign-off's planted-fault check runs it
       in CI.
   * - K5
     - Every loop row at twice the wire load was a failed run.
     - serious
     - The detector deck's 20 ps set pulses and the arbiter window; ``make wireload`` and
       ``make crossings`` rerun on a clean clone of commit 0c06db6, where the loop locked at
       every corner at 2x but the jitter (7.10 ps) and spur (-29.62 dBc) failed at ss. Their cause
       was the injection pulse, 18.1 ps at 1x and 24.7 ps at 2x at ss, whose width stage drove a
       load that was mostly wire; landed: that stage on device loads (commit 9f7b0d8, note
       Doubled wire loads: deterministic jitter follows the injection pulse's width). A weaker
       injection device was tried first (5.27 ps at ss 2x) and left.
     - ``make wireload`` on a clean clone of commit 9f7b0d8 (157 CPU-minutes, 34 minutes): every
       loop row met at 2x, jitter 2.84, 4.74 and 1.66 ps and spur -37.93, -33.43 and -42.83 dBc
       at tt, ss and ff; the own first-cycle correction row keeps 0.2% at tt (pending
       ``wireload_first_cycle_correction_diff``), and the spur's stretch goal at ss 2x is
       missed (pending ``wireload_ref_spur_stretch``). ``make crossings`` on a clean clone of the
       same commit: every block works in all four cases. README sections Doubled wire loads and
       Corner crossings, and the Corner crossings record (``records/crossings``).
   * - K6
     - The trim's error at the dummy node carries every one-sided pump interval, not only the
       mismatch: one acquisition cycle of UP alone moves it as much as 20 cycles of full-scale
       mismatch; a trim left at its limit after band search needs a time constant under 65
       reference cycles to reach 2 ps before lock qualification.
     - serious
     - Taken into the attempt in part: the trim integrates slowly through 20k and 2 pF and is
       preset from the NMOS diode while a hold clamp is on; its recovery from one-sided pumping
       was not run. Open with K1's pump side.
     - None run; the attempt's ``loop`` bench locked at every corner from the preset start.
   * - K7
     - With the measured slope of D at the lock point (0.39 to 0.44) as beta, the plan's
       deterministic-jitter budget gives 5.6 to 6.2 ps with the 2 ps offset.
     - medium
     - No change to the plan's numbers; the measured jitter is the judge. The transistor loop
       gives 2.39, 3.81 and 1.09 ps without mismatch and the model 4.76, 5.13 and 4.23 ps with the
       worst seed, so the ss corner is where the budget binds.
     - ``loop`` and ``model`` benches (``dj_pp``, ``dj_mismatch``).
   * - K8
     - Terms the trim cannot remove (amplifier offset, switch timing, path mismatch) add 1.3 to
       2.1 ps one sigma, 2.9 to 4.5 ps over 20 seeds, and a dead zone is checked only at 5 ps.
     - medium
     - The mismatch run draws every device of the detector paths and the pump, so the path and
       switch terms are in ``dj_mismatch``. A fine dead-zone sweep (0.5 ps steps over +/-5 ps at
       ss with doubled wire loads) is not built.
     - Pending ``review_dead_zone``.
   * - K9
     - Trimming DN to UP makes the pump current follow UP's headroom, so the tracking time
       constant spreads further over the window.
     - minor
     - Applies to the trim, which is not landed; the untrimmed pump's currents over the window
       are measured by the ``pump`` and ``model`` benches and enter the model.
     - ``logic`` bench tracking cases at every corner's parameters.
   * - K10
     - A window from ideal R and C at +/-15% spreads from about 19 to 44 ps, and mismatch adds
       about 1 ps one sigma.
     - minor
     - The arbiter's two paths share the capacitor and their resistors scale together, so the
       edge follows the resistor ratio and the device delays cancel; measured 20.6 to 29.4 ps
       over the crossings. No mismatch run of the window was made.
     - ``make crossings``; ``logic`` bench tracking cases with the window at 20 and 30 ps.
   * - K11
     - The 2 ps, 20-seed, three-point offset cannot be measured with whole-loop runs.
     - minor
     - As built: the model bench measures it on block decks of the detector paths and the pump
       with the same draws a seed and sums them in the model's lock point.
     - ``model`` bench.

Review of the routed logic
--------------------------

The landed logic of commit cb67d12 was reviewed with the flow's own timer on its routed design and
with the project's cocotb harness run on cases that the logic bench did not have; the
architecture plan was revised for it in its sections Ports of the IP and Start-up. Figures in the
last column are from ``signoff sim`` runs of the ``flow`` and ``logic`` benches on commit
6cc93f9 (routed layout with the flow's extracted parasitics; logic in Icarus around the model).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - Two ``div4``-domain counters miss setup at the slow corner, not one. The window counter's
       worst path was its all-ones test (``running[1]`` through four OR3 and a NOR2 of fanout 8
       into every bit's mux, 520 ps against 386 ps), with -2.68 ns of total negative slack over
       20 flip-flops, and the watchdog's 7-bit saturating increment and compare to 64 failed too
       (``starved`` -79 ps, ``silent[6]`` -48 ps).
     - serious
     - Landed: both counters free-running in 2-bit segments with registered carries; the window
       counter's segments and pending carries are taken by two snapshot banks, each frozen by a
       flip-flop of its own behind ``mark_sync``, and the reference domain adds the carries in and
       forms the count as the difference of two snapshots (W1); the watchdog counter starts from
       3, so its top carry rises on the 63rd cycle and ``starved`` on the 64th, as before. The
       ``div4`` constraint is unchanged, and the flow repairs setup to a 100 ps margin. A single
       snapshot register loaded on the compare of ``mark_sync`` and ``mark_last`` met the slow
       corner by 15.7 ps only, through the compare's XOR of fanout 11, one select for both banks
       by 47.6 ps, and a freeze flip-flop for each bank by 56.2 ps before the repair margin (note
       logic layout: the div4 counter at the slow corner).
     - ``flow`` bench: setup slack +0.072 ns (slow) and +0.219 ns (fast), hold +0.063 and
       +0.027 ns, no routing violation. ``logic`` bench: ``window_phase_sweep_n16`` and ``_n12``
       read 1024 windows each, one at each counter phase, all at 8·N + 1;
       ``reference_lost_drop`` 67 ``div4`` cycles.
   * - F2
     - A lost reference keeps the band, and a reference that returns at the other end of its
       range misses the lock budget: held low for 500 cycles in lock at 281.25 MHz and returned
       at 250 MHz, the IP tracked at the kept band 14 for its 300-cycle limit, timed out,
       searched and locked at band 11 3.196 us after the reference came back, with the timeout
       bit set (250 to 281.25 MHz: 2.916 us).
     - serious
     - Landed: a lost reference clears the band, and after the bias wait the search runs from
       code 16, or tracking at the override code (note control: a lost reference kept the
       band).
     - ``logic`` bench: ``reference_stops_in_lock`` at N = 16 and 12, returning at the same
       250 MHz and at the other end both ways, six cases; the row
       ``relock_after_reference_return`` (at most 3 us), worst 1.90 us, no tracking
       timeout.
   * - F3
     - ``doc/control.rst`` gave ``div4`` as about 2.1 GHz, while the constraint is 2.98 GHz
       (10.83 GHz at ff and 125 C, code 31, window top, over four plus 10%).
     - medium
     - The port table gives up to 2.71 GHz and the section Layout the constraint's 2.98 GHz, both
       from the ``osc`` bench's 10.83 GHz (``make wireload`` on commit 9f7b0d8, own wire load).
     - ``doc/control.rst``, sections Ports and Layout; ``flow/constraint.sdc``.

Review of the revision after the routed logic
---------------------------------------------

The plan as revised after F1 to F3 and the reviews of the model, the pump and the drift was
reviewed against the specification alone, by working concrete cases through it by hand, without
the code or a simulator. W2 to W5 concern parts that are not built yet and stand in
``signoff/pending`` until they are.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - W1
     - A snapshot of a counter with registered carries is not a count: segment k receives its
       carry late, so the segments alone read 4, 16 or 64 low at some counter phases. A 96-cycle qualification window at N = 12 reads 160 or 32 for 6 of
       the 64 start phases, and about one search probe in five is 16 counts (two codes) off.
     - serious
     - Landed: each snapshot takes the segments and their pending carries, and the reference
       domain adds the carries in at the weight of the segment above; a window whose snapshot
       ``div4`` did not refresh reads as zero.
     - ``logic`` bench: ``window_phase_sweep_n16`` and ``_n12``, every counter phase at the
       window's start, every window read right. On a copy whose snapshot leaves the pending
       carries out, the N = 12 sweep read 512 of 864 windows wrong (93 and 161 or 162 against
       97) and lost lock, and the N = 16 start never locked (cases run on a scratch copy, not a
       planted fault). ``flow`` bench rows under F1.
   * - W2
     - A drift step at 1/4096 LSB a cycle lags the tracking loop by 0.9 to 2.6 ps of lock
       point, 2.0 to 2.2 ps of deterministic jitter on top of its budget, while lock is high.
     - serious
     - Open: the drift units, their slew of at most 1/16384 LSB a cycle and the budget line of
       0.3 ps are not built.
     - Pending ``review_drift_step``.
   * - W3
     - A search after a ratio write or a lost reference counts with drift units still slewing,
       so the band carries up to 0.93 code that later vanishes.
     - serious
     - Open: the drift units are not built; the plan sets them to two at full speed during the
       bias step.
     - Pending ``review_search_units``.
   * - W4
     - Two drift units on during the search lift the bottom band at ff from 2.72 to about
       3.18 GHz, above the 3.0 GHz that N = 12 at 250 MHz needs.
     - medium
     - Open: the band DAC's offset lowered by two LSB and fmin and fmax measured with two units
       on are not built.
     - Pending ``review_bottom_band_units``.
   * - W5
     - The loop bench's lock-point checks lean on the model they check: a run preset at the
       model's settled point and 0.4 time constants long ends 2.0 ps from it even if the
       transistors settle 6 ps away.
     - medium
     - Landed with M4: the lock and step runs preset either side of the model's settled
       ``vctrl``, the interpolated lock point and pole, and the lock-point row.
     - ``loop`` bench, row ``lock_point_difference`` and the printed poles (M2, M4).

Review of the model's injection characteristic and the loop bench's lock point
-------------------------------------------------------------------------------

The landed design of commit cb67d12 was reviewed from a trimmed copy of the loop bench at ff, which
reproduced its first-cycle correction of 0.7471 against the model's 0.8489, from a sweep of
D(t_phi) on three decks, and by reading the loop bench against the logic. The architecture plan
was revised for it in its sections Injection and the tracking loop and Verification. M5 and M6,
on the charge pump, come with the pump's rework. Figures in the last column are from ``signoff
sim`` runs of the ``model`` and ``loop`` benches on commit dea0297 (schematic; the model's figures
are model figures from schematic block runs) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - M1
     - The model's D(t_phi) is measured on lighter loads than the loop's: kit inverters on
       ``outp`` and ``outn``, the pulse generator driven from the reference buffer without the
       edge latch, no wire loads, while the detector zero that fixes the model's t_phi axis is
       measured on the oscillator's own loads. At ff, code 6, the loop's loads give D = 1.16,
       2.80 and 4.45 ps at t_phi = -6, -3 and 0 ps against 2.32, 4.01 and 5.35 ps, so the
       model's D in lock was 3.13 ps against the transistors' 0.54 ps, and its deterministic
       jitter at ff 2.93 ps against 1.17 ps.
     - serious
     - Landed (commit b50db19): the sweep runs on the detector zero's deck, one template for
       both; ``blocks.injection`` gives 1.151, 2.786 and 4.437 ps at ff, code 6. On these loads
       D has a bump and a trough ahead of its rise (0.86 ps at -16 ps and 0.30 ps at -9 ps at
       ff), which the foot taken 0.5 ps above D's early value did not see, so the foot is now the
       bottom of the rise that holds the lock point. With it ``foot_distance_mismatch`` misses at
       ff, where mismatch seed 119 locks in the trough (note "Model: the injection characteristic
       on the loop's loads and pulse path").
     - ``model`` bench on commit 9d678a4: ``dj_mismatch`` 3.829, 3.721 and 3.661 ps at tt, ss
       and ff (4.891, 4.86 and 4.608 ps before), ``foot_distance_mismatch`` 5.53, 6.98 and
       -0.05 ps; on commit dea0297, with M2's detector offset, 3.174, 2.986 and 3.085 ps and
       4.03, 4.76 and -1.16 ps (seeds 119 and 117 in the trough at ff). Pending row
       ``tyrinjectclock:spec:foot_distance_mismatch`` with ``review_pump_offset``;
       ``injection_slope_ratio`` (M3).
   * - M2
     - The model and the transistors lock about 3 ps apart at ff (t_phi -4.55 ps against
       -7.6 ps); t_phi plus the detector error agrees, so the gap is the static error, and the
       tracking share was taken at the model's ``vctrl`` (227.5 mV, 1.98 GHz/V) rather than the
       loop's (224.2 mV, 1.84 GHz/V). The 0.0004 at ff on commit 0c06db6 was two errors
       cancelling.
     - serious
     - Landed: the row ``lock_point_difference`` (at most 1 ps) compares the model's lock point
       with the transistors' interpolated one (M4); for the step responses the model is moved to
       the transistors' settled ``vctrl`` by its band offset, which gives it the fine gain and
       pump currents there. On commit 9d678a4 the row missed (1.71, 2.89 and 1.43 ps): t_phi plus
       the detector error agreed within 0.2 ps, and the transistors settled with a detector error
       of +1.55, +2.80 and +1.28 ps against the model's +0.03, -0.01 and +0.07 ps from the
       pump's DC currents times the reset pulse. The detector and pump in transient balance
       their charge only at a divided edge 1.51 ps late at tt and 1.16 ps at ff, from unequal
       output widths and switch turn-on and turn-off times, so the model bench now measures
       that zero (``detector_offset_s``, model document section Equations).
     - ``loop`` bench: ``lock_point_difference`` 0.26, 0.46 and 0.29 ps at tt, ss and ff;
       ``model`` bench: ``balance_zero_ps`` 1.508, 2.300 and 1.164.
   * - M3
     - The first-cycle correction is a secant of an injection share and a tracking share that
       can cancel, so it cannot tell a 20% error of the injection gain: with D's slope scaled
       to 0.8 the model's correction at ff equals the transistors'.
     - serious
     - Landed: the bench reads the transistors' D in each run as the injected half period
       against the median of the free ones, and compares its slope across the lock and step runs
       (about 2 ps of t_phi either side of the settled point) with the model's D across the same
       span, row ``injection_slope_ratio`` (0.9 to 1.1). The first-cycle correction is kept, each
       run's response taken against its own drift, with the model's step run started from the
       same side of its lock as the transistors'.
     - ``loop`` bench: ``injection_slope_ratio`` 1.057, 1.008 and 1.049;
       ``first_cycle_correction_diff`` 0.0091, 0.0084 and 0.0554 at tt, ss and ff (0.0119,
       0.0001 and 0.0034 on commit 9d678a4 before M2's detector offset, 0.0514, 0.0461 and
       0.1018 in the sign-off of commit 4f2c67f); pending row
       ``tyrinjectclock:spec:first_cycle_correction_diff`` for ff.
   * - M4
     - The 22-cycle lock run can read settled far from its settled point: with the ff
       parameters a loop whose detector zero sits 6 ps from the model's reads locked from cycle 2
       with 0.134 ps of drift a cycle, and its deterministic jitter over cycles 13 to 20 is
       4.92 ps where it settles at 5.54 ps (V1, W5).
     - serious
     - Landed, no new whole-loop run: the lock run is preset below and the step run above the
       model's settled filter, by the offset that moves the model's t_phi 2 ps (1.24, 1.22 and
       1.28 mV at tt, ss and ff, since the filter's proportional path takes up most of an
       offset; 1.21, 1.14 and 1.21 mV with M2's detector offset). The drift of C1's node over each run's settled cycles, interpolated to zero,
       gives the transistors' settled point and pole; t_phi, jitter and spur are taken on the
       line between the runs there, and ``dj_pp`` and ``ref_spur`` are the worse of the lock
       run's and the settled point's. Each run's start uses the oscillator's frequency at its
       preset until the first divided edge.
     - ``loop`` bench: pole 0.9779, 0.9883 and 0.9670 (time constants 45, 85 and 30 cycles)
       against the model's 0.9784, 0.9861 and 0.9663; ``dj_pp`` 1.971, 2.488 and 1.492 ps,
       ``ref_spur`` -41.87, -40.09 and -44.15 dBc at tt, ss and ff.
   * - M7
     - The slow-edge reference runs never give the IP a slow edge: the bench applied its edge
       setting ahead of its own buffer, so ``ref_in`` saw 8.6 ps with the 30 ps setting at ss
       and 4.8 ps at ff, and the reference buffer's stage for slow inputs was never exercised in
       the loop; the slow-edge figures were from commit 386e18b.
     - medium
     - Landed: the reference reaches ``ref_in`` through a 1 kOhm source impedance with the
       setting's edge there (20.2 to 20.4 ps measured at the 20 ps default); the slow-edge runs
       at ss and ff were repeated.
     - ``loop`` bench, ``ref_in_edge_ps``; ``make loop`` with 45% duty and 30 ps edges at ss and
       ff on commit 141b6a2 (30.36 and 30.29 ps at ``ref_in``, 2.625 and 1.410 ps of DJ, the same
       as with 20 ps edges), ``records/loop_settings``.
   * - M8
     - The loop bench picks its band against a fixed 0.20 V window bottom, so at ff it locked at
       ``vctrl`` 0.2242 V, about 14 mV above the window bottom, where the model's fine gain is
       1.66 GHz/V against the 3.05 GHz/V average; the logic picks the code whose mid-window
       count is nearest the target.
     - medium
     - Landed: the bench reads the window from the bias and picks, on the oscillator alone, the
       code whose frequency at the window's middle is nearest the target, and trims ``vctrl``
       within the window's own ends. At ff this is code 5 at 0.3256 V (model fine gain
       3.55 GHz/V), at tt and ss codes 10 and 17 as before (note "Loop bench: the settled point
       from two runs either side of it").
     - ``loop`` bench: ``preset_code``, ``window_mid_v`` (0.3250, 0.3045 and 0.3436 V at tt, ss
       and ff).

Review of the newcomer's path and the documents
-----------------------------------------------

The landed project of commit cb67d12 was tried as a newcomer would on a clean clone with an empty
HOME, and every document was read as a reference manual. The last column names the runs of the
repairs; the datasheet names the sign-off run that it is generated from.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F4
     - The main job ends in a make error for a newcomer. ``make loop CORNER=tt`` ran 12.6 minutes
       and ended ``make: *** Error 1`` on ``first_cycle_correction_diff``, a row that stands in
       ``signoff/pending``; its first line was signoff's figure list cut off at "and 21 more",
       without units. ``make loop RATIO=13`` printed its error nine times and left a folder of
       rows not measured, and ngspice missing from PATH gave nine tracebacks. The README never
       said where the lock plot is written, ``make model``, ``make noise``, ``make crossings`` and
       ``make wireload`` wrote into ``doc/`` and the README, and the Makefile used
       ``$(PYTHON_EXE)`` without setting it.
     - serious
     - Landed: ``make loop`` checks its settings and tools before anything is written, installs
       the packages through ``make setup``, runs ``signoff sim`` into ``build/loop/`` with signoff's
       output in a log, and prints the verdict, each judged row with its figure, unit, limit,
       status and corner, the reason of a pending miss and the plot's path; it exits non-zero only
       on a failed run or a miss that is not pending (``tyrinjectclock/summary.py``,
       ``benches/loop_job.py``). Every make target writes into ``build/``, the long ones a record
       that ``make record`` copies into ``records/``, and only ``make datasheet`` writes
       ``doc/``; ``PYTHON_EXE`` is set and checked for the klayout module.
     - ``tests/test_main_job.py`` (a met row, a pending miss, a miss that is not pending, a
       missing figure, garbled tables, bad settings, a missing tool, nothing written). ``make
       loop`` on a clean clone of commit 835ae4c with an empty HOME: 15.1 minutes and 28.1
       CPU-minutes, every row met but the pending ``first_cycle_correction_diff`` (0.0514),
       printed with its reason, the lock plot's path printed, exit status 0. Note "Main job and
       make targets".
   * - F5
     - The documents disagree with each other and with the design. The README's results came
       from five commits and its lock-transient paragraph described commit 77165bf; the
       ``phase_ok`` window had four stories; the model document tabulated a pump that was not
       landed, with a failing 5.47 ps not called failing; lock time, loop jitter and random
       jitter appeared with two or three sets of figures; noise budget lines were exceeded
       without saying so; bench comments kept histories of figures; there was no port table of
       the analog top and no table of supplies and loads.
     - serious
     - Landed: the datasheet, generated by ``make datasheet`` from one sign-off run whose input
       digests must match the commit it names, holds the results, ports, supplies, loads,
       registers, recorded runs and pending rows, and the README's results block is written by the
       same command. The other documents cite it or name the run of their own figures: the
       ``phase_ok`` window told once (the arbiters of ``ip/pfd.sp``, 21.9 to 28.1 ps from the
       ``pfd`` bench), the landed pump described with its offset called a miss of the 2 ps budget,
       the noise budget's misses stated. The model parameter files that the logic and noise
       benches read, written at commit 324fd27 before the present detector, were replaced by the
       ``model`` bench's parameters of the sign-off run of commit 05c1cb5, and the logic bench's
       table and the noise breakdown were taken again on them.
     - ``make datasheet`` on the sign-off run named in the datasheet; ``tests/test_datasheet.py``
       (figures equal to the run's table, a digest mismatch, a missing or garbled file, a
       missing README marker). ``logic`` bench on commit 3b9c729 and ``make noise`` on commit
       b25ae17 (``records/noise``).
   * - F6
     - The plots do not show what a PLL designer looks for: the tuning plot was tt only, at the
       window ends with codes 17 to 30 left out and no target bands; the lock transient's title
       was clipped and its window band unlabelled; the layout plot was a near-white block with no
       legend; D(t_phi) had no plot.
     - medium
     - Landed: ``tyrinjectclock/plots.py`` draws the tuning curves at every corner, code and
       window end with both target ranges from ``make tuning`` (``records/tuning``), D(t_phi) at
       every corner with the model's and the transistor loop's lock points and the foot, the lock
       transient of the run that the datasheet names, the layout with a colour and legend a metal
       layer and every pin named, and the phase noise by source from ``records/noise``; ``make
       datasheet`` writes them into ``doc/plots/``.
     - ``tests/test_plots.py`` (a good input gives a PNG of the set size, a missing or garbled
       input raises). ``make tuning`` at tt, ss and ff on commit 39c06b0, 6.4 CPU-minutes.
