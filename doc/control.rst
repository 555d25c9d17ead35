Control logic
=============

The control logic (``rtl/control.sv``, module ``control``) starts the clock multiplier from
reset, finds its band, closes the tracking loop, turns injection on and watches the lock. It runs
on the buffered reference ``ref_clk``. The oscillator divided by four, ``div4``, clocks only the
window counter, which measures the oscillator against the reference. Every output to the analog
core is a flip-flop in the reference domain and changes only at a window boundary or between
windows.

The asynchronous reset ``rst_n`` clears every flip-flop at once and is released through a
two-stage synchroniser in each clock domain. The ``div4`` domain leaves reset only once ``div4``
runs, which it does not while the bias is off.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - port
     - direction
     - meaning
   * - ``ref_clk``
     - in
     - buffered reference, 250 to 281.25 MHz, clocks the sequencer and the registers
   * - ``div4``
     - in
     - oscillator divided by 4, up to about 2.1 GHz (code 31 at the fast corner), clocks the
       window counter only
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``phase_ok``
     - in
     - one sample per reference cycle from the phase detector, high when it saw no error beyond
       30 ps; registered once on ``ref_clk``
   * - ``bus_addr[1:0]``, ``bus_write``, ``bus_wdata[7:0]``
     - in
     - register bus, sampled on ``ref_clk``; ``bus_write`` is a one-cycle strobe
   * - ``bus_rdata[7:0]``
     - out
     - the register at ``bus_addr``, combinational from flip-flops
   * - ``band[4:0]``
     - out
     - band code to the DAC
   * - ``ratio16``
     - out
     - 1 selects N = 16, 0 selects N = 12
   * - ``inj_en``
     - out
     - injection enable, which also raises the charge-pump current
   * - ``bias_en``
     - out
     - bias enable
   * - ``hold_low``, ``hold_mid``, ``hold_high``
     - out
     - clamp ``vctrl`` to the bottom, the middle or the top of the tuning window
   * - ``lock``
     - out
     - lock status, the same as STATUS bit 0

Registers
---------

The bus has four byte-wide registers. A write takes effect at the ``ref_clk`` edge that samples
``bus_write``. Reads need no strobe.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 12 56

   * - register
     - address
     - bits
     - reset
     - meaning
   * - CTRL
     - 0
     - 0
     - 1
     - enable; 0 stops the sequencer and turns the bias off
   * -
     -
     - 1
     - 1
     - ratio16
   * -
     -
     - 2
     - 1
     - injection enable, taken when injection starts
   * -
     -
     - 3
     - 0
     - band override enable
   * -
     -
     - 4
     - 0
     - restart; writing 1 restarts the sequence, reads 0
   * - BAND
     - 1
     - 4:0
     - 16
     - band override code
   * - STATUS
     - 2
     - 0
     - 0
     - lock
   * -
     -
     - 1
     - 0
     - loss of lock, sticky; a write with this bit set clears it
   * -
     -
     - 2
     - 0
     - band fail, sticky; a write with this bit set clears it
   * -
     -
     - 6:3
     - 0
     - sequencer state (table below)
   * - CODE
     - 3
     - 4:0
     - 16
     - band code in use

The sequence restarts on a CTRL write that sets restart, changes ratio16 or changes the band
override enable, and on a BAND write while the override is enabled. A BAND write with the override
off only stores the code. Since the reset value of CTRL starts the sequence at N = 16, a part
run at N = 12 writes CTRL after reset and the sequence restarts within two cycles of the write.
A sticky bit that is set and cleared in the same cycle stays set.

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 14 8 26 52

   * - state
     - code
     - outputs
     - ends
   * - idle
     - 0
     - all low
     - when CTRL enable is set
   * - bias
     - 1
     - ``bias_en``, ``hold_mid``
     - after 16 cycles; to search, or to tracking with the band override
   * - search
     - 2
     - ``bias_en``, ``hold_mid``
     - after 5 steps of 52 cycles, or on a dead count (to fail)
   * - check
     - 3
     - ``bias_en``, ``hold_high`` at code 31 or ``hold_low`` at code 0
     - after 52 cycles, to tracking
   * - track
     - 4
     - ``bias_en``
     - on the 16th consecutive ``phase_ok``; restart after 200 cycles without; fail if the
       end-code count misses
   * - settle
     - 5
     - ``bias_en``, ``inj_en`` if enabled
     - after 32 cycles
   * - qualify
     - 6
     - ``bias_en``, ``inj_en`` if enabled
     - lock after two windows; restart on a ``phase_ok`` miss or a count off by more than one
   * - locked
     - 7
     - ``bias_en``, ``inj_en`` if enabled, ``lock``
     - restart with loss of lock on 4 misses in 16 cycles or a count off by more than one
   * - fail
     - 8
     - ``bias_en``, ``hold_mid``
     - only on a restart or on enable cleared

The bias step enables the bias, clamps ``vctrl`` at mid-window and waits 16 cycles with the
search's first code, 16, on ``band``.

The band search is a 5-step binary search with injection off and ``hold_mid`` high. Each step
applies its code, opens a 48-cycle window at the same edge, and reads the count 4 cycles after the
window closes, at the edge where the next step begins. A count below the target 12·N sets that
bit of the code, as in a successive-approximation converter. The logic keeps the probed code
whose count is nearest the target, the earlier one on a tie, so that the tracking loop starts
near the middle of its window and has room to follow drift both ways. A search count below half
the target is a dead oscillator and ends the search in band fail. This is the only dead-oscillator
test, since every search count is taken at mid-window, where a live oscillator at code 16 runs
above half the target at every corner.

When every probe is slow the search ends at code 31, and when every probe is fast it ends at code
0, which was not probed. The end code is then counted once more with ``vctrl`` clamped to the end
of the window in the direction of the target: code 31 with ``hold_high`` must reach the target,
and code 0 with ``hold_low`` must reach down to it. The clamp is applied 4 cycles before the
48-cycle window opens. Tracking starts at once when the window closes, and the count is read 4
cycles later. Code 31 passes on any count at or above the target, and code 0 on any nonzero count
at or below it. A count that misses sets band fail. No floor of half the target applies here,
because code 0 clamped at the window bottom can run far below half the target while the target
still lies inside its range. Code 0 is used whenever it reaches down to the target, since code 1
was fast at mid-window and the target then lies inside code 0's range.

Band fail is sticky and the sequencer stays in the fail state with injection off, lock low, the
bias on and ``vctrl`` held at mid-window, until a restart.

Tracking runs with injection off and no clamp. It ends when ``phase_ok`` has been high for 16
consecutive cycles. If that has not happened within 200 cycles the sequence restarts from the bias
step with a new search, and no sticky bit is set. The injection enable bit of CTRL is taken at the
end of tracking. Injection then settles for 32 cycles, and two back-to-back 32-cycle windows
follow. Lock asserts when the second window's count has been read, if both counts are within one
of 8·N and ``phase_ok`` was high in every cycle from the first window's start. Otherwise the
sequence restarts.

In lock the 32-cycle windows continue back to back. Loss of lock is 4 ``phase_ok`` misses within
any 16 consecutive cycles or a window count more than one away from 8·N. It sets the sticky loss
of lock bit, drops lock and restarts the sequence from the bias step.

With the band override enabled the search and the end-code check are skipped. The BAND code is
applied at the bias step and tracking follows it.

Counts and tolerances
---------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - count
     - window
     - N = 16
     - N = 12
   * - search target 12·N, nearest kept
     - 48 cycles
     - 192
     - 144
   * - dead oscillator in the search, below half the target
     - 48 cycles
     - 96
     - 72
   * - end code 31 with ``hold_high``, at least
     - 48 cycles
     - 192
     - 144
   * - end code 0 with ``hold_low``, nonzero and at most
     - 48 cycles
     - 192
     - 144
   * - lock qualification and loss, 8·N plus or minus one
     - 32 cycles
     - 127 to 129
     - 95 to 97

The count resolution of a search window is 4/(48·N), 0.52% at N = 16 and 0.69% at N = 12. The
counter has 10 bits and stops at 1023.

Cycle budget
------------

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - step
     - reference cycles
     - at 250 MHz
   * - bias
     - 16
     - 0.06 us
   * - band search, 5 × (48 + 4)
     - 260
     - 1.04 us
   * - end-code check, only at code 0 or 31, 4 + 48
     - 52
     - 0.21 us
   * - tracking, injection off, at most
     - 200
     - 0.80 us
   * - injection settle
     - 32
     - 0.13 us
   * - lock qualification
     - 64
     - 0.26 us
   * - read-back of the second qualification count
     - 4
     - 0.02 us
   * - total, worst
     - 628
     - 2.51 us

The read-back of the end-code count lies inside the tracking step. The reset synchroniser adds two
cycles from reset release, and a CTRL write for N = 12 about four more.

Counting across the ``div4`` crossing
-------------------------------------

A window is the time between two toggles of the reference-domain flag ``mark``. ``mark`` reaches
the ``div4`` domain through a two-stage synchroniser. At each toggle that arrives there the
counter's total, including the edge that sees the toggle, is moved into a holding register and
the counter starts again from zero. A copy of the synchronised flag returns to the reference
domain through two more flip-flops, and the sequencer reads the holding register only after that
copy agrees with ``mark``, 4 reference cycles after the toggle. The held word is then stable
until the next toggle has crossed, so it is read without a synchroniser. The copy returns within
the 4 cycles when ``div4`` runs above about 1.5 times the reference, and a slower oscillator reads
as dead. That is half the target at N = 12 and 0.38 of it at N = 16, so at N = 12 a count just
above half the target can also read as dead. The end-code count at code 0 is read 4 cycles after
``hold_low`` is released. A ``div4`` that still runs below about 1.5 times the reference at that
read gives a count of zero and sets band fail.

A window counts only if the returning flag had agreed with ``mark`` both when the window closed
and when it is read. A stopped ``div4`` therefore reads as zero, not as the stale count of an
earlier window.

In lock, ``div4`` keeps a fixed phase to the reference that moves with temperature, so a start or
stop flag can change right at a ``div4`` edge and a few picoseconds of jitter decide which edge
captures it. A perfect clock then reads one count high or low. Lock qualification and loss
detection must therefore accept one count either way per window and leave finer errors to
``phase_ok``. The cocotb bench must include windows whose edges are jittered onto the ``div4``
edge.

For the flow, ``ref_clk`` and ``div4`` are asynchronous. The paths from ``mark`` to the first
``div4`` synchroniser stage, from the counter's flag to the first reference stage, and from the
reset input to the synchroniser stages are synchroniser inputs. The holding register is read
at least one reference cycle after it last changed and at least two ``div4`` cycles before it
can change again.

Band search and drift after lock
--------------------------------

The V-to-I converter gives no current below the bottom of the tuning window, so a band whose
lowest frequency sits just under the target leaves no room to slow down when temperature or
supply later speed the oscillator up. The search must clamp ``vctrl`` in the middle of the
window (not at the bottom) and keep the code whose frequency there is nearest the target, and the
fine range must cover the drift measured over temperature and supply. A run must pick the code
at one end of the temperature range and lock at the other.

Tracking end and ``phase_ok``
-----------------------------

``phase_ok`` is built in the phase detector from two samples that are the same circuit with the
reference and divided edges swapped. The late sample is high when the divided edge comes no more
than the window after the reference edge, and the early sample is high when the reference edge
comes no more than the window after the divided edge. Both must be high, so both signs of a phase
error beyond the window clear it. The window's edges lie between 24 and 27 ps at tt, ss and ff
(``pfd`` bench). The logic ends tracking on 16 cycles of ``phase_ok`` and declares loss of lock on
4 misses in 16 cycles or a count outside the one-count tolerance.

Step response of the transistors
--------------------------------

The agreement of model and transistors on a phase step must come from transistors in lock, not
from a settling run with a fitted behavioural oscillator, because the injection response
(1 - beta)^n is set by the oscillator and its real pulse load. The step is a 20 ps late
reference step applied in a run on transistors alone.

Verification
------------

The logic bench (``benches/logic.py``) runs the cocotb cases of ``benches/logic_cases.py`` in
Icarus with the logic closed around the sampled model (``tyrinjectclock/cosim.py``), and the
reset test ``benches/logic_reset.sv``. The harness drives ``ref_clk``, builds ``div4`` from the
model's oscillator cycles with the phase carried from cycle to cycle and delayed by 0.3 of a
reference period, samples the outputs once per cycle just after the reference edge, and drives
``phase_ok`` from the model one cycle later. Faults of the plant are made in the cases by scaling
the model's frequencies or by altering its results. Each case checks the rules above on the
trace and prints its figures. The bench prints ``failures``, the number of cases with a missed
check, and ``unknown_outputs``, the output bits left X or Z after reset with both clocks
stopped, with the reference alone and with both running.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - case
     - what it holds
   * - ``start_CORNER_nN_FREF``
     - every rule of the sequence from reset at each corner, N = 16 and 12, 250 and
       281.25 MHz, and lock within 3 us of reset release; then two windows of held lock
   * - ``every_band_too_fast``, ``every_band_too_slow``
     - a search where no code passes: the end-code check, band fail, injection off, lock low,
       and the sticky bit cleared by a write
   * - ``dead_oscillator``, ``oscillator_below_half_target``
     - no ``div4`` at all, and a count of 0.45 of the target: band fail on the first probe
   * - ``oscillator_stops_in_search``
     - ``div4`` stops after the second probe's count was held: the third probe reads as dead,
       not as the stale count
   * - ``end_code_0``, ``end_code_31``
     - the legitimate end codes, counted with ``hold_low`` and ``hold_high``, then lock
   * - ``end_code_zero_slow_bottom``
     - N = 12 at 250 MHz with the typical fine range made four times wider, no fine current at
       the window bottom, a band offset of 2 LSB and half the pump current: code 0 counts above
       the target at mid-window and below half of it with ``hold_low``; the search ends at code 0
       and the part locks within 3 us with band fail low
   * - ``jittered_window_edges``
     - ``div4`` aligned onto the reference edges in the settle step and every edge jittered by
       up to 3 ps; lock holds for 12 windows that read 127, 128 and 129
   * - ``isolated_phase_ok_misses``, ``phase_ok_burst``
     - one miss in 6 cycles keeps lock; 4 misses in 16 drop it, set loss of lock and restart,
       and the part locks again
   * - ``count_miss_in_lock``, ``count_miss_in_qualification``
     - a window two counts high drops lock, or prevents it, at its read-back
   * - ``phase_ok_miss_in_qualification``
     - one ``phase_ok`` miss in qualification restarts the sequence without lock
   * - ``tracking_timeout``
     - no ``phase_ok``: tracking gives up after 200 cycles and the sequence restarts
   * - ``ratio_write_in_lock``, ``band_override_in_lock``
     - a ratio write and override writes in lock restart the sequence, skip the search with
       the override, and lock again
   * - ``injection_disabled``, ``restart_and_disable``
     - injection stays off with its bit clear; the restart bit and enable

The starts read the model parameters of each corner from ``tests/cases/model_tt.json``,
``model_ss.json`` and ``model_ff.json``, and fall back on ``model.typical()`` where a file is
missing. ``cosim.lock_time`` runs one start from reset in the same harness for the
model's lock-time row.

In the run of the logic bench through ``signoff sim`` at tt, with the corner parameter files of
the model bench at tt, ss and ff (model, no transistors), every one of the 31 cases passed and no
output was unknown after reset. Two runs took 46 and 59 s of CPU on a shared machine.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - corner
     - N
     - reference
     - code
     - tracking cycles
     - lock time
   * - tt
     - 16
     - 250 MHz
     - 10
     - 81
     - 1.838 us
   * - tt
     - 16
     - 281.25 MHz
     - 12
     - 131
     - 1.812 us
   * - tt
     - 12
     - 250 MHz
     - 5
     - 90
     - 1.886 us
   * - tt
     - 12
     - 281.25 MHz
     - 7
     - 57
     - 1.559 us
   * - ss
     - 16
     - 250 MHz
     - 17
     - 155
     - 2.134 us
   * - ss
     - 16
     - 281.25 MHz
     - 22
     - 172
     - 1.957 us
   * - ss
     - 12
     - 250 MHz
     - 9
     - 101
     - 1.930 us
   * - ss
     - 12
     - 281.25 MHz
     - 12
     - 197
     - 2.057 us
   * - ff
     - 16
     - 250 MHz
     - 5
     - 77
     - 1.822 us
   * - ff
     - 16
     - 281.25 MHz
     - 6
     - 98
     - 1.694 us
   * - ff
     - 12
     - 250 MHz
     - 2
     - 92
     - 1.894 us
   * - ff
     - 12
     - 281.25 MHz
     - 3
     - 69
     - 1.602 us

The lock time counts from reset release and includes the CTRL write at N = 12. The cases that
place the bands, stop the oscillator or disturb ``phase_ok`` and the counts run on the model's
typical parameters (``model.typical()``), except ``end_code_zero_slow_bottom``, which changes
them as its row above gives. At ss, N = 12 and 281.25 MHz tracking took 197 of its 200 cycles.
