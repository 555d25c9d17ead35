"""Injection bench: the free-running ico near 4.0 GHz hit by one pulse from pulse_gen.

t_phi is the time of the pulse's 50% rising crossing at inj minus the time of the
outp 50% rising crossing that starts ramp_a (outp rises as ramp_a leaves reset).
D is the delay of the following outp falling crossing (the end of ramp_a) against
the same run without the pulse. beta is the slope of D over t_phi from 0 to 20 ps,
around the lock point; D is non-decreasing within 0.05 ps, the timing resolution.
"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import blocks, ngspice, tuning  # noqa: E402
from tyrinjectclock.blocks import crossings  # noqa: E402

TARGET = 4.0e9
PHASES = np.arange(-30, 61, 5) * 1e-12
CONTROL_LOW, CONTROL_HIGH = 0.20, 0.45
SETTLE = 0.35e-9
PROBE = 0.1e-9
FLAT = 0.05e-12
LINEAR = (0.0, 20e-12)


def free_frequency(table, vdd):
    time, (outp, _) = table
    edges = crossings(time, outp, vdd / 2)
    edges = edges[edges > SETTLE]
    if len(edges) < 3:
        return 0.0
    return (len(edges) - 1) / (edges[-1] - edges[0])


def main():
    corner = ngspice.corner()
    vdd, temp = corner["vdd"], corner["temp"]
    where = ngspice.folder()
    paths = tuning.paths(where)
    never = 1.0  # a reference edge after the run: no pulse

    # short frequency search: two codes at mid window, interpolated, then the window ends;
    # each run carries one early pulse, before the count starts, to learn the latency
    middle = (CONTROL_LOW + CONTROL_HIGH) / 2
    sweep_stop = SETTLE + 0.8e-9
    guesses = (8, 16)
    tables = blocks.pulse_runs("inj_search", paths, vdd,
                         [(guess, middle, PROBE, f"search_{guess}") for guess in guesses],
                         sweep_stop, None)
    rates = [free_frequency(tables[f"search_{guess}"], vdd) for guess in guesses]
    ptime, (_, pinj) = tables[f"search_{guesses[0]}"]
    latency = crossings(ptime, pinj, vdd / 2)[0] - PROBE
    slope = (rates[1] - rates[0]) / (guesses[1] - guesses[0])
    if slope <= 0:
        raise ngspice.SimulationError("oscillator frequency does not rise with the code")
    code = int(round(guesses[0] + (TARGET - rates[0]) / slope))
    code = min(max(code, 0), 31)
    tables = blocks.pulse_runs("inj_window", paths, vdd,
                         [(code, CONTROL_LOW, PROBE, "window_low"),
                          (code, CONTROL_HIGH, PROBE, "window_high")], sweep_stop, None)
    f_low = free_frequency(tables["window_low"], vdd)
    f_high = free_frequency(tables["window_high"], vdd)
    if f_high > f_low:
        control = CONTROL_LOW + (TARGET - f_low) * (CONTROL_HIGH - CONTROL_LOW) / (f_high - f_low)
    else:
        control = middle
    control = min(max(control, CONTROL_LOW), CONTROL_HIGH)

    # reference run, no pulse
    tables = blocks.pulse_runs("inj_reference", paths, vdd,
                         [(code, control, never, "reference")], sweep_stop, None)
    time, (outp, _) = tables["reference"]
    freq = free_frequency(tables["reference"], vdd)
    starts = crossings(time, outp, vdd / 2, rising=True)
    start = starts[starts > SETTLE][0]
    ends = crossings(time, outp, vdd / 2, rising=False)
    end_free = ends[ends > start][0]
    stop = end_free + 0.08e-9

    # one pulse a run, placed at each t_phi
    points = [(code, control, start + phase - latency, f"phase_{index}")
              for index, phase in enumerate(PHASES)]
    tables = blocks.pulse_runs("inj_sweep", paths, vdd, points, stop, None)
    phis, delays, widths = [], [], []
    for index in range(len(PHASES)):
        time, (outp, inj) = tables[f"phase_{index}"]
        rise = crossings(time, inj, vdd / 2, rising=True)
        fall = crossings(time, inj, vdd / 2, rising=False)
        if not len(rise) or not len(fall):
            raise ngspice.SimulationError(f"no injection pulse in run {index}")
        width = fall[fall > rise[0]][0] - rise[0]
        edge_start = crossings(time, outp, vdd / 2, rising=True)
        edge_start = edge_start[np.argmin(abs(edge_start - start))]
        edge_end = crossings(time, outp, vdd / 2, rising=False)
        edge_end = edge_end[edge_end > edge_start][0]
        phis.append(rise[0] - edge_start)
        delays.append(edge_end - end_free)
        widths.append(width)
    phis, delays = np.array(phis), np.array(delays)
    t_p = float(np.median(widths))

    print("definition: t_phi is the time of the inj 50% rising crossing minus the time of the "
          "outp 50% rising crossing that starts ramp_a")
    print("definition: D is the delay of the next outp 50% falling crossing against the run "
          "without the pulse")
    print(f"operating point: code {code}, vctrl {control:.4f} V, free-running "
          f"{freq / 1e9:.4f} GHz")
    print("t_phi_ps D_ps")
    for phi, delay in zip(phis, delays):
        print(f"{phi * 1e12:8.2f} {delay * 1e12:8.3f}")

    linear = (phis >= LINEAR[0] - 1e-12) & (phis <= LINEAR[1] + 1e-12)
    if linear.sum() < 3:
        raise ngspice.SimulationError("too few points in the linear part")
    beta = float(np.polyfit(phis[linear], delays[linear], 1)[0])
    d0 = float(np.interp(0.0, phis, delays))
    early = phis < -t_p
    d_early = float(np.max(np.abs(delays[early]))) if early.any() else float("nan")
    monotonic = int(np.all(np.diff(delays) >= -FLAT))
    print(f"code = {code}")
    print(f"vctrl = {control:.4f}")
    print(f"freq_ghz = {freq / 1e9:.4f}")
    print(f"t_p_ps = {t_p * 1e12:.3f}")
    print(f"beta = {beta:.4f}")
    print(f"d0_ps = {d0 * 1e12:.3f}")
    print(f"d_min_ps = {delays.min() * 1e12:.3f}")
    print(f"d_max_ps = {delays.max() * 1e12:.3f}")
    print(f"inj_monotonic = {monotonic}")
    print(f"d_early_ps = {d_early * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as failure:
        print(f"inj: {failure}", file=sys.stderr)
        sys.exit(1)
