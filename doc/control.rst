Control logic
=============

The control logic (``rtl/control.sv``) is not built yet. Its sequence is the one of the
architecture plan, section "Start-up": bias, band search with injection off, tracking with
injection off, then injection, lock qualification and loss-of-lock detection, with a register
block for ratio, band override, injection enable and status. The rules below come from the
reviews of the plan and bind the logic when it is written. Each stands in ``signoff/pending``
until the logic and its bench exist.

Counting across the ``div4`` crossing
-------------------------------------

The window start and stop reach the ``div4`` domain through a two-stage synchroniser. In lock,
``div4`` keeps a fixed phase to the reference that moves with temperature, so a start or stop
flag can change right at a ``div4`` edge and a few picoseconds of jitter decide which edge
captures it. A perfect clock then reads one count high or low. Lock qualification and loss
detection must therefore accept one count either way per window and leave finer errors to
``phase_ok``. The cocotb bench must include windows whose edges are jittered onto the ``div4``
edge.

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

``phase_ok`` is built in the phase detector from two samples: the divided edge taken 30 ps after
the reference edge must be high, and a copy of the divided edge delayed by 30 ps, taken at the
reference edge, must be low. Both signs of a phase error beyond 30 ps therefore clear it. The
logic ends tracking on 16 cycles of ``phase_ok`` and declares loss of lock on 4 misses in 16
cycles or a count outside the one-count tolerance.

Step response of the transistors
--------------------------------

The agreement of model and transistors on a phase step must come from transistors in lock, not
from a settling run with a fitted behavioural oscillator, because the injection response
(1 - beta)^n is set by the oscillator and its real pulse load. The step is a 20 ps late
reference step applied in a run on transistors alone.
