# duty bench: oscillator start with an ideal tuning current

With the ideal tuning current present from time zero and only `bias_en` raised afterwards, the
oscillator at ss with mismatch seed 2 settled in a stuck state: both ramp nodes high, both latch
nodes near 0.26 V, `outp` at 0.64 V, no oscillation. The current was then flowing into the ramps
before the start device had set the latch.

The bench now raises the tuning current together with `bias_en` (50 ps after the operating point),
as the real bias block does, and every seed starts. The state itself is a hazard for any start-up
sequence that brings the tuning current up before `bias_en`.

A zero current before the enable left `itune` with almost no conductance, and ngspice reported a
singular matrix there (ss, seed 5), so the bench holds a trickle of 2% of the current until the
enable. At tt the operating point failed to converge with exactly that trickle (timestep too small
in the first search run), and converged at 3%; the bench retries with 3% and then 5% and says so
in its output.
