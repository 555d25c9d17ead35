Control logic
=============

The control logic (``rtl/control.sv``, module ``control``) starts the clock multiplier from
reset, finds its band, closes the tracking loop, turns injection on and watches the lock. It runs
on the buffered reference ``ref_clk``. The oscillator divided by four, ``div4``, clocks only the
window counter, which measures the oscillator against the reference, and the reference watchdog.
Every output to the analog core is a flip-flop in the reference domain and changes only at a
window boundary or between windows. ``lock`` is the one output that the ``div4`` domain can
change: the watchdog drops it at once when the reference stops.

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
     - oscillator divided by 4, up to 2.71 GHz (10.83 GHz at code 31, the window top, ff and
       125 C), clocks the window counter and the reference watchdog; the layout is timed at
       2.98 GHz (section Layout)
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``phase_ok``
     - in
     - one sample per reference cycle from the phase detector, high when the phase error lay
       inside its window, whose edges lie within 20 to 30 ps (section Tracking end and
       ``phase_ok``); registered once on ``ref_clk``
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
     - 1 selects N = 16, 0 selects N = 12; a flip-flop that takes the CTRL bit at the edge where
       the restart of a ratio write drops ``lock`` and ``inj_en``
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
     - lock status, the same as STATUS bit 0: the sequencer's lock flip-flop, gated by the
       watchdog's flip-flop in the ``div4`` domain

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
     - 3
     - 0
     - tracking timeout, sticky; set when tracking gives up after 300 cycles; a write with this
       bit set clears it
   * -
     -
     - 4
     - 0
     - reference lost, sticky; set when the reference returns after the watchdog found it
       stopped; a write with this bit set clears it
   * -
     -
     - 7:5
     - 0
     - sequencer state (table below); the end-code check reads as search
   * - CODE
     - 3
     - 4:0
     - 16
     - band code in use

The sequence restarts on a CTRL write that sets restart, changes ratio16 or changes the band
override enable, and on a BAND write while the override is enabled. A BAND write with the override
off only stores the code. Since the reset value of CTRL starts the sequence at N = 16, a part
run at N = 12 writes CTRL after reset and the sequence restarts within two cycles of the write.
A sticky bit that is set and cleared in the same cycle stays set. A write to STATUS clears each
sticky bit whose position it sets and leaves the others.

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
     - 2 (8 inside)
     - ``bias_en``, ``hold_high`` at code 31 or ``hold_low`` at code 0
     - after 52 cycles, to tracking
   * - fail
     - 3
     - ``bias_en``, ``hold_mid``
     - only on a restart or on enable cleared
   * - track
     - 4
     - ``bias_en``
     - on the 16th consecutive ``phase_ok``; after 300 cycles without, the tracking timeout bit
       and a new search; fail if the end-code count misses
   * - settle
     - 5
     - ``bias_en``, ``inj_en`` if enabled
     - after 32 cycles
   * - qualify
     - 6
     - ``bias_en``, ``inj_en`` if enabled
     - lock after two windows; back to tracking at the band in use on a ``phase_ok`` miss or a
       count off by more than one; a new search on a count outside the band's reach
   * - locked
     - 7
     - ``bias_en``, ``inj_en`` if enabled, ``lock``
     - loss of lock on 4 misses in 16 cycles or a count off by more than one, back to tracking at
       the band in use; loss of lock and a new search on a count outside the band's reach

From any state but idle and fail, a reference that the watchdog found stopped sends the
sequencer to the bias state when it returns, holds it there until the watchdog has let go, and
then runs the search again.

The bias step enables the bias, starts the clamp of ``vctrl`` towards mid-window and waits 16
cycles with the search's first code, 16, on ``band``. The clamp charges the loop filter through its
resistor, so from a start with ``vctrl`` at 0 V, ``vctrl`` has not reached mid-window when the
first search window opens, and the first count reads code 16 slow.

The band search is a 5-step binary search with injection off and ``hold_mid`` high. Each step
applies its code, opens a 48-cycle window at the same edge, and reads the count 4 cycles after the
window closes, at the edge where the next step begins. A count below the target 12·N sets that
bit of the code, as in a successive-approximation converter. The logic keeps the probed code
whose count is nearest the target, the earlier one on a tie, so that the tracking loop starts
near the middle of its window and has room to follow drift both ways. A search count below half
the target is a dead oscillator and ends the search in band fail. This is the only dead-oscillator
test, since every search count is taken with ``vctrl`` clamped towards mid-window, where a live
oscillator at code 16 runs above half the target at every corner.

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
consecutive cycles. If that has not happened within 300 cycles, tracking gives up: the sticky
tracking timeout bit is set and the sequence restarts from the bias step with a new search. The
injection enable bit of CTRL is taken at the end of tracking. Injection then settles for 32
cycles, and two back-to-back 32-cycle windows follow. Lock asserts when the second window's count
has been read, if both counts are within one of 8·N and ``phase_ok`` was high in every cycle from
the first window's start.

A ``phase_ok`` miss in qualification, or a count there more than one away from 8·N, returns to
tracking at once with injection off and the band in use. The band is still right after a phase
disturbance, and a new search would sweep the clock over several bands under live lanes.

In lock the 32-cycle windows continue back to back. Loss of lock is 4 ``phase_ok`` misses within
any 16 consecutive cycles or a window count more than one away from 8·N. It sets the sticky loss
of lock bit, drops lock and ``inj_en`` and returns to tracking at the band in use, from where
settle and qualification follow as after the search.

Only a tracking timeout, a count outside the band's reach, a lost reference, or a CTRL or BAND
write that restarts the sequence runs the search again. A count is outside the band's reach when
it lies more than 32 counts from 8·N, in qualification or in lock. No band's fine range spans
that much: the widest, from the window bottom to its top, is 29.7 counts over 32 cycles (ff model
parameters, 250 MHz, from ``tests/cases/model_ff.json``), and at the bands that the starts choose
it is 6.0 to 28.4 (spans computed from the three parameter files with the model's tuning law).
Nearer counts that the band still cannot reach end in a tracking timeout.

With the band override enabled the search and the end-code check are skipped. The BAND code is
applied at the bias step and tracking follows it.

Reference watchdog
------------------

Every flip-flop of the sequencer runs on ``ref_clk``, so a stopped reference would freeze it with
lock high while the oscillator runs free. A reference-domain flag ``beat`` changes at every
reference edge. In the ``div4`` domain it passes two synchroniser stages and a compare stage, and
the counter ``quiet`` counts the ``div4`` cycles since its last change. Like the window counter it
is made of 2-bit segments with registered carries, so each segment takes its carry one cycle
after the segment below wraps and the carry out of the third segment comes two cycles after the
count of 64. The counter therefore starts from 3 on each change of ``beat``, its top carry
``quiet_top`` rises on the 63rd cycle and holds until ``beat`` changes, and the flip-flop
``starved`` rises on the 64th. ``lock``, the sequencer's lock flip-flop gated by ``starved``,
falls at once: 67 ``div4`` cycles after the last reference edge, or 68 where the first stage
misses the last change. In the logic bench (sign-off run of commit 05c1cb5) that took 16.9 to 17.2
reference cycles at N = 16 and 23.1 to 23.7 at N = 12, where the oscillator slows towards the window bottom during the stop.

``starved`` returns to the reference domain through two stages, which run only once the
reference does. The first reference cycle that sees it sets the sticky reference lost bit, and
loss of lock if the sequencer was locked, and sends the sequencer to the bias state with
``hold_mid`` and injection off; in the fail state it stays there, with band fail, until a
restart. A third stage, ``reference_held``, answers the watchdog through two ``div4``
stages, and only that clears ``starved``; the counter has restarted by then on the returning
edges. The sequencer stays in bias while its copy of ``starved`` is high, about 4 cycles, then
waits the 16 bias cycles and runs the search from code 16, or tracks at the override code. The
band in use is not kept, because the reference may return at the other end of its range, where
that band would track into the 300-cycle timeout (note control: a lost reference kept the band).
The relock after a returning reference is therefore a start, within its 3 us.

While the reference is stopped the detector, left in its DN state by a divided edge with no
reference edge after it, drives ``vctrl`` to the bottom of the window, and no injection pulse
comes. The bias wait starts the clamp of ``vctrl`` back towards mid-window before the search
starts.

``beat`` changes once per reference cycle and ``div4`` runs at 3·f_ref at N = 12 and 4·f_ref at
N = 16, so the compare sees a change every 3 or 4 of its cycles in lock. During the search
``div4`` runs above 1.5·f_ref wherever the count is not dead. Only a ``div4`` within about one
part in 128 of f_ref/2, f_ref/4 and so on could sample the same level of ``beat`` 64 times in a
row while the reference runs; such an oscillator fails the dead count. A false alarm would cost a
search and a false reference lost bit, nothing more.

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
counter has 10 bits and wraps, and a count is the difference of two snapshots modulo 1024. The
longest window that is read, 48 cycles, counts at most 520 (10.83 GHz at 250 MHz).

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
     - 300
     - 1.20 us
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
     - 728
     - 2.91 us

The read-back of the end-code count lies inside the tracking step. The reset synchroniser adds two
cycles from reset release, and a CTRL write for N = 12 about four more, 734 cycles or 2.94 us in
all. The total takes the tracking step at its limit, which a start only reaches by timing out.
The worst tracking time that the logic bench measured is 182 cycles (ss model parameters, N = 12,
281.25 MHz, ``phase_ok`` window edges at 20 ps), 0.61 of the limit, and with it the worst start
takes 16 + 260 + 52 + 182 + 32 + 64 + 4 = 610 cycles, 2.44 us at 250 MHz, and 2.46 us with the
reset synchroniser and the CTRL write. A tracking timeout and a new search cost at least
300 + 16 + 260 cycles more and break the 3 us lock time.

After a loss of lock, or a ``phase_ok`` miss or a count off by one in qualification, the relock
has no bias step and no search:

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - step
     - reference cycles
     - at 250 MHz
   * - tracking at the band in use, at most
     - 300
     - 1.20 us
   * - injection settle
     - 32
     - 0.13 us
   * - lock qualification and the read-back of its second count
     - 68
     - 0.27 us
   * - total, worst
     - 400
     - 1.60 us

After a lost reference the watchdog's return (about 4 cycles) comes before a whole start, 732
cycles or 2.93 us at 250 MHz with tracking at its limit. The logic bench measured 1.70 to 1.90 us
from the first returning reference edge to lock (section Verification).

Counting across the ``div4`` crossing
-------------------------------------

A window is the time between two toggles of the reference-domain flag ``mark``. The ``div4``
domain never stops or clears its counter. It counts in five 2-bit segments, and each segment
counts on a registered carry from the one below, so no carry crosses more than two bits in one
``div4`` cycle, which the slow corner's 336 ps leave room for (section Layout). Segment k takes
the carry of a count k cycles late, and until then the carry is pending in its flip-flop. The
segments alone read 4 low at one phase in 4, 16 low at one in 16, 64 low at one in 64 and 256
low at one in 256, so the count is the segments plus each pending carry at the weight of the
segment above it.

``mark`` reaches the ``div4`` domain through a two-stage synchroniser, ``mark_meta`` and
``mark_sync``. Two snapshot banks take the segments and the pending carries at every ``div4``
edge while they are not frozen. Bank ``one`` is frozen while the flip-flop ``one_frozen`` is
high and bank ``zero`` while ``zero_frozen`` is high, and both flip-flops follow ``mark_sync``,
the second inverted, so each toggle freezes one bank on the third ``div4`` edge after it and lets
the other follow again. Each bank's freeze comes straight from a flip-flop of its own, with no
compare in front of the capture. ``one_frozen`` returns to
the reference domain through ``ack_meta`` and ``ack_sync``, and the sequencer reads the bank that
``mark`` names only after that copy agrees with ``mark``, 4 reference cycles after the toggle.
The frozen bank stays as it is until the next toggle has crossed, so it is read without a
synchroniser. The reference domain adds the pending carries in and forms the window's count as
the difference of this snapshot and the previous one, which it stores in ``opened`` at each
toggle.

The copy returns within the 4 cycles when ``div4`` runs above about 1.5 times the reference,
and a slower oscillator reads as dead. That is half the target at N = 12 and 0.38 of it at
N = 16, so at N = 12 a count just above half the target can also read as dead. The end-code
count at code 0 is read 4 cycles after ``hold_low`` is released. A ``div4`` that still runs
below about 1.5 times the reference at that read gives a count of zero and sets band fail.

A window counts only if the returning flag had agreed with ``mark`` both when the window closed
and when it is read. A stopped ``div4`` therefore reads as zero. A bank that ``div4`` did not
refresh also reads as zero, since the difference of two equal snapshots is zero.

In lock, ``div4`` keeps a fixed phase to the reference that moves with temperature, so a start or
stop flag can change right at a ``div4`` edge and a few picoseconds of jitter decide which edge
captures it. A perfect clock then reads one count high or low. Lock qualification and loss
detection must therefore accept one count either way per window and leave finer errors to
``phase_ok``. The cocotb bench must include windows whose edges are jittered onto the ``div4``
edge.

For the flow, ``ref_clk`` and ``div4`` are asynchronous. The paths from ``mark`` and ``beat`` to
the first ``div4`` synchroniser stages, from ``one_frozen``, ``starved`` and ``reference_held`` to
the first stages in the other domain, and from the reset input to the synchroniser stages are
synchroniser inputs. ``lock`` is an AND of a flip-flop of each domain and has no timing path
between them. A snapshot bank is read at least one reference cycle after it froze and at least
two ``div4`` cycles before it can change again.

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

``phase_ok`` is formed in the phase detector from two samples, late and early. Each sample is a
precharged arbiter that races two copies of one path, an inverter into a resistor and a fixed
capacitance (the overlap and fringe of a 240-fin device held off), and the two copies differ only
in their resistor, 11.7k and 5.85k. The late sample takes the reference edge through the larger
resistor and the divided edge through the smaller one, so it is high when the divided edge comes
no more than the window after the reference edge. The early sample is the same circuit with the
edges swapped. The window is the resistor difference times the capacitance, and the device delays,
which both copies share, drop out. The arbiters are precharged while the reference is low and
released by its edge, and at the reference's fall a flop takes the NAND of the two samples and
holds it as ``phase_ok`` for the cycle. Both samples must be high, so both signs of a phase error
beyond the window clear it.

The ``pfd`` bench finds the window's late edge at 21.9 to 28.1 ps and its early edge at 21.9 to
26.9 ps over tt, ss and ff (rows ``phase_ok_window_late`` and ``phase_ok_window_early``,
schematic, sign-off run of commit 05c1cb5; datasheet, section Results). The ``model`` bench reads
the window from its own detector deck at errors of 18, 28 and 38 ps either way, so it can place an
edge only at 23 or 33 ps. In the same sign-off run it reads 23 ps on both sides at every corner,
which agrees with the ``pfd`` bench at that resolution. The logic ends tracking on 16 cycles of
``phase_ok`` and declares loss of lock on 4 misses in 16 cycles or a count outside the one-count
tolerance.

Step response of the transistors
--------------------------------

The agreement of model and transistors on a phase step must come from transistors in lock, not
from a settling run with a fitted behavioural oscillator, because the injection response
(1 - beta)^n is set by the oscillator and its real pulse load. The step is a 20 ps late
reference step applied in a run on transistors alone.

Layout
------

``flow/run.sh`` takes ``rtl/control.sv`` through the kit's stock OpenROAD-flow-scripts ASAP7
platform, read by slang and synthesised at the slow corner without the platform's adder map, then
placed, repaired and routed with timing at the slow and fast corners. Setup is repaired to a
100 ps margin and hold to 10 ps. ``flow/constraint.sdc`` clocks ``ref_clk`` at 281.25 MHz and
``div4`` at 335.8 ps (2.98 GHz): the oscillator's highest frequency, 10.83 GHz at code 31, the
window top, ff and 125 C (``osc`` bench in ``make wireload`` on commit 9f7b0d8, schematic at the
own wire load), over four, plus 10%, because a band override can reach code 31. The two clocks
are asynchronous, and every delay carries a 5% derate. ``flow/corners.tcl`` reads the routed
design with the flow's extracted parasitics and writes each corner's worst slacks.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - row
     - limit
     - figure
   * - setup slack, slow corner
     - at least 0
     - 0.072 ns
   * - setup slack, fast corner
     - at least 0
     - 0.219 ns
   * - hold slack, slow corner
     - at least 0
     - 0.063 ns
   * - hold slack, fast corner
     - at least 0
     - 0.027 ns
   * - routing violations
     - 0
     - 0

The figures are from the ``flow`` bench through ``signoff sim`` on a clean clone of commit
6cc93f9 (routed layout, the flow's extracted parasitics): 207 um^2 of cells at 45% utilisation,
5.9 minutes and 8.4 CPU-minutes with two flow threads. The worst setup path at the slow corner
is the capture of a snapshot bank, from its freeze flip-flop through one buffer into the bank's
mux. The ``div4`` domain keeps every carry within two bits a cycle, and the reference domain,
with ten times the period, adds and subtracts the snapshots. The flow's ``make lvs`` fails as
installed and is not run, and the flow has no DRC deck for ASAP7 beyond its router's checks. The
``flow`` bench of the sign-off run of commit 05c1cb5 gives the same slacks and no routing
violations (datasheet, section Results).

Verification
------------

The logic bench (``benches/logic.py``) runs the cocotb cases of ``benches/logic_cases.py`` in
Icarus with the logic closed around the sampled model (``tyrinjectclock/cosim.py``), and the
reset test ``benches/logic_reset.sv``. The harness drives ``ref_clk``, builds ``div4`` from the
model's oscillator cycles with the phase carried from cycle to cycle and delayed by 0.3 of a
reference period, samples the outputs once per cycle just after the reference edge and the
window count and snapshot that the sequencer reads just before it, and drives ``phase_ok`` from
the model one cycle later. It reads the sequencer's state from the design and
the sticky bits from STATUS. Faults of the plant are made in the cases by scaling the model's
frequencies or by altering its results. To stop the reference the harness holds ``ref_clk`` low
and runs the model on with injection off and ``vctrl`` clamped at the window bottom, where the
detector's DN state drives it; the reference can return at another frequency, whose period the
stopped cycles take too. The window-phase cases replace the model with an oscillator at a fixed
frequency that is always in phase. Each case checks the rules above on the trace and prints its
figures. The bench prints ``failures``, the number of cases with a missed check,
``unknown_outputs``, the output bits left X or Z after reset with both clocks stopped, with the
reference alone and with both running, and the worst over the cases of four figures with rows
of their own: ``reference_lost_drop_div4``, ``reference_return_relock_us``,
``relock_burst_cycles`` and ``tracking_share_max``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - case
     - what it holds
   * - ``start_CORNER_nN_FREF``
     - every rule of the sequence from reset at each corner, N = 16 and 12, 250 and
       281.25 MHz, and lock within 3 us of reset release; then two windows of held lock, no
       sticky bit set, tracking within 0.75 of its limit
   * - ``tracking_CORNER_nN_FREF_windowWps``
     - the same starts with both edges of the ``phase_ok`` window at 20 ps, and at 30 ps, the
       two ends of its row: tracking within 0.75 of its limit, no timeout, lock within 3 us
   * - ``every_band_too_fast``, ``every_band_too_slow``
     - a search where no code passes: the end-code check, band fail, injection off, lock low,
       and the sticky bit cleared by a write; in the second, ``ref_clk`` held low for 100
       cycles in the fail state sets reference lost, the state stays fail, and the write that
       clears band fail leaves reference lost set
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
   * - ``window_phase_sweep_n16``, ``window_phase_sweep_n12``
     - an oscillator at a fixed 8·N + 1 counts a window, in phase, locked at the band override:
       the counter's phase at the window start advances by 8·N + 1 a window, which is odd, so
       1024 lock windows start at each of its 1024 phases once; every window reads 8·N + 1 and
       lock holds
   * - ``isolated_phase_ok_misses``, ``phase_ok_burst``
     - one miss in 6 cycles keeps lock; 4 misses in 16 drop it and set loss of lock, tracking
       follows at once at the band in use with injection off, and the part locks again at that
       band within the relock budget, with no search; the bands and the model's output
       frequency over the outage; the sticky bit cleared by a write
   * - ``count_miss_in_lock``, ``count_outside_reach_in_lock``
     - a window two counts high drops lock at its read-back and returns to tracking at the band
       in use; one 34 counts high drops it and runs the search from code 16
   * - ``count_miss_in_qualification``, ``phase_ok_miss_in_qualification``
     - a window two counts high, or one ``phase_ok`` miss, in qualification returns to tracking
       at the band in use without lock; after the miss the part locks at that band, and the
       case prints the lock time from reset release
   * - ``count_outside_reach_in_qualification``
     - a first qualification window 34 counts high runs the search from code 16 without lock
   * - ``tracking_timeout``
     - no ``phase_ok`` in the first tracking: it gives up after 300 cycles, sets the timeout
       bit and nothing else, runs the search again after the bias wait and locks; the bit
       stays set until a write clears it
   * - ``reference_stops_in_lock_nN_F1_to_F2mhz``
     - ``ref_clk`` held low for 2 us in lock with ``div4`` running, at N = 16 and 12, returning
       at the same 250 MHz, from 281.25 to 250 MHz and from 250 to 281.25 MHz: lock falls within
       68 ``div4`` cycles of the last reference edge and stays low; the returning reference
       finds the sequencer in bias with injection off and code 16, reference lost and loss of
       lock set; the search follows the bias wait, and the part locks within 3 us of the first
       returning edge with no tracking timeout
   * - ``reference_stops_in_search``
     - ``ref_clk`` held low for 100 cycles in the third probe: after it the search starts again
       from code 16, and the part locks with reference lost set and loss of lock clear
   * - ``ratio_write_in_lock``, ``band_override_in_lock``
     - a ratio write and override writes in lock restart the sequence, skip the search with
       the override, and lock again; ``ratio16`` changes at the edge where ``lock`` and
       ``inj_en`` drop
   * - ``injection_disabled``, ``restart_and_disable``
     - injection stays off with its bit clear; the restart bit and enable

The starts read the model parameters of each corner from ``tests/cases/model_tt.json``,
``model_ss.json`` and ``model_ff.json``, and fall back on ``model.typical()`` where a file is
missing. These files hold the ``model`` bench's parameters of the sign-off run of commit 05c1cb5,
so their ``phase_ok`` window is the model bench's reading of the landed detector: 23 ps at both
edges at every corner, since its detector deck tries errors of 18, 28 and 38 ps only. The
``pfd`` bench finds the edges more finely (section Tracking end and ``phase_ok``), and the cases
with both window edges at 20 and at 30 ps cover the ends of the window's row whatever the files
hold. ``cosim.lock_time`` runs one start from reset in the same harness for the model's
lock-time row, on the parameters that the ``model`` bench measures in its own run.

In the ``logic`` bench through ``signoff sim`` at tt on the tree of commit 3b9c729 (model, no
transistors), every one of the 66 cases passed and no output was unknown after reset, in 96 s of
CPU. The columns give the ``phase_ok`` window of the parameter files and both edges at 20 and at 30 ps.

.. list-table::
   :header-rows: 1
   :widths: 7 5 11 6 9 10 9 10 9 10

   * - corner
     - N
     - reference
     - code
     - tracking, files' window
     - lock time
     - tracking, 20 ps
     - lock time
     - tracking, 30 ps
     - lock time
   * - tt
     - 16
     - 250 MHz
     - 10
     - 104
     - 1.930 us
     - 107
     - 1.942 us
     - 97
     - 1.902 us
   * - tt
     - 16
     - 281.25 MHz
     - 12
     - 123
     - 1.783 us
     - 127
     - 1.797 us
     - 115
     - 1.755 us
   * - tt
     - 12
     - 250 MHz
     - 5
     - 57
     - 1.754 us
     - 61
     - 1.770 us
     - 49
     - 1.722 us
   * - tt
     - 12
     - 281.25 MHz
     - 7
     - 99
     - 1.708 us
     - 104
     - 1.726 us
     - 91
     - 1.680 us
   * - ss
     - 16
     - 250 MHz
     - 17
     - 154
     - 2.130 us
     - 156
     - 2.138 us
     - 151
     - 2.118 us
   * - ss
     - 16
     - 281.25 MHz
     - 22
     - 130
     - 1.808 us
     - 133
     - 1.819 us
     - 125
     - 1.790 us
   * - ss
     - 12
     - 250 MHz
     - 9
     - 113
     - 1.978 us
     - 117
     - 1.994 us
     - 105
     - 1.946 us
   * - ss
     - 12
     - 281.25 MHz
     - 12
     - 176
     - 1.982 us
     - 182
     - 2.004 us
     - 166
     - 1.947 us
   * - ff
     - 16
     - 250 MHz
     - 5
     - 67
     - 1.782 us
     - 70
     - 1.794 us
     - 62
     - 1.762 us
   * - ff
     - 16
     - 281.25 MHz
     - 6
     - 96
     - 1.687 us
     - 99
     - 1.698 us
     - 90
     - 1.666 us
   * - ff
     - 12
     - 250 MHz
     - 2
     - 94
     - 1.902 us
     - 97
     - 1.914 us
     - 89
     - 1.882 us
   * - ff
     - 12
     - 281.25 MHz
     - 3
     - 53
     - 1.545 us
     - 57
     - 1.559 us
     - 48
     - 1.527 us

The lock time counts from reset release and includes the CTRL write at N = 12. These are the
logic bench's lock times on the parameter files above. The specification's lock-time row is the
``model`` bench's, on the parameters it measures in the same run (datasheet, section Results).
The worst tracking time is 182 of the 300 cycles (0.61), at ss, N = 12, 281.25 MHz with the
window at 20 ps. Before the limit was raised from 200 cycles, the same start timed out again and
again and never locked. The cases that place the bands, stop the oscillator or the reference, or
disturb ``phase_ok`` and the counts run on the model's typical parameters (``model.typical()``),
except ``end_code_zero_slow_bottom``, which changes them as its row above gives.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - case
     - figures of the same run
   * - ``phase_ok_burst``
     - lock falls 3 cycles after the fourth miss; relock 116 cycles (0.464 us) later at band
       11, tracking 16 cycles; band 11 throughout, output 3.997 to 4.003 GHz over the outage
   * - ``phase_ok_miss_in_qualification``
     - tracking at band 11 from 3 cycles after the miss; lock 116 cycles later, 2.258 us from
       reset release; output 3.997 to 4.003 GHz
   * - ``window_phase_sweep_n16``, ``window_phase_sweep_n12``
     - 1024 windows each, starting at 1024 different counter phases, every one reading 129
       (N = 16) or 97 (N = 12); lock held throughout
   * - ``reference_stops_in_search``
     - search again 20 cycles after the return, from code 16; lock at band 11
   * - ``tracking_timeout``
     - tracking gives up after 300 cycles; the search reruns and locks at band 11
   * - ``count_outside_reach_in_lock``
     - the window reads 162 against 128; search from code 16 after the bias wait
   * - ``ratio_write_in_lock``
     - ``ratio16``, ``lock`` and ``inj_en`` all change at cycle 489; lock at N = 12 at band 6

.. list-table::
   :header-rows: 1
   :widths: 8 14 12 14 12 14 12 14

   * - N
     - reference, stop to return
     - code before the stop
     - lock falls after the last edge
     - search after the return
     - code after the return
     - tracking
     - lock after the return
   * - 16
     - 250 to 250 MHz
     - 11
     - 67 ``div4`` cycles, 17.19 reference cycles
     - 20 cycles
     - 11
     - 90 cycles
     - 1.880 us
   * - 16
     - 281.25 to 250 MHz
     - 14
     - 67, 16.89
     - 20 cycles
     - 11
     - 67 cycles
     - 1.788 us
   * - 16
     - 250 to 281.25 MHz
     - 11
     - 67, 17.19
     - 20 cycles
     - 14
     - 105 cycles
     - 1.724 us
   * - 12
     - 250 to 250 MHz
     - 6
     - 67, 23.09
     - 20 cycles
     - 5
     - 94 cycles
     - 1.896 us
   * - 12
     - 281.25 to 250 MHz
     - 7
     - 67, 23.66
     - 20 cycles
     - 5
     - 95 cycles
     - 1.900 us
   * - 12
     - 250 to 281.25 MHz
     - 6
     - 67, 23.09
     - 20 cycles
     - 7
     - 98 cycles
     - 1.700 us

The table gives the six ``reference_stops_in_lock`` cases of the same run. Lock after the return
counts from the first returning reference edge and is the figure of the row
``relock_after_reference_return`` (at most 3 us). No case set the tracking timeout bit. At
N = 12 and 250 MHz codes 5 and 6 lie about equally near the target (139 or 140, and 149, against
144), so the start and the relock choose different ones.
