"""Divider and retimer on the tuning chain at code 31 and the window top, at both ratios."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import measure, ngspice, tuning  # noqa: E402

CODE = 31
CONTROL = tuning.CONTROLS[-1]
RATIOS = (16, 12)
QUARTER = 4
LEAST = 4
PROBE = tuning.SETTLE + 0.8e-9
STEP = 2e-12

# the real divider and retimer clock inputs replace the bench's tspc stand-in on outp
STAND_IN = "xclock_p 0 vdd outp clock_p INVx1_ASAP7_75t_R"

DIVIDER = """
vratio ratio16 0 {ratio16}
xdivider outp ratio16 divout div4 vdd 0 divider
xretimer outp divout 0 div_retimed vdd 0 retimer
xdiv4_load 0 vdd div4 div4_load INVx1_ASAP7_75t_R
xretimed_load 0 vdd div_retimed retimed_load INVx1_ASAP7_75t_R
Cw_outp outp 0 {{cwire}}
Cw_divout divout 0 {{cwire}}
Cw_div_retimed div_retimed 0 {{cwire}}
"""

OUTPUTS = ("divout", "div_retimed", "div4")


def clock_counts(clock, divided):
    """Oscillator edges after each divided edge up to and including the next one."""
    clock = _edges(clock, "clock edges")
    divided = _edges(divided, "divided edges")
    if divided.size < 2:
        raise ValueError(f"{divided.size} divided edges, at least 2 needed")
    if clock.size < 2:
        raise ValueError(f"{clock.size} clock edges, at least 2 needed")
    period = float(np.median(np.diff(clock)))
    if divided[0] < clock[0] or divided[-1] > clock[-1] + period:
        raise ValueError("divided edges run outside the clock record")
    return np.diff(np.searchsorted(clock, divided, side="right"))


def exact(counts, ratio, least=LEAST):
    """True where there are at least least divided periods and each holds ratio clock periods."""
    counts = np.asarray(counts)
    return bool(counts.size >= least and np.all(counts == ratio))


def _edges(values, name):
    try:
        data = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as failure:
        raise ValueError(f"{name}: not numeric ({failure})") from None
    if data.ndim != 1 or data.size == 0:
        raise ValueError(f"{name}: expected a non-empty list, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{name}: holds NaN or infinity")
    if np.any(np.diff(data) <= 0):
        raise ValueError(f"{name}: times do not increase")
    return data


def simulate(corner, paths, temp, name, ratio, stop, step):
    """One run at one ratio; the time and the waves of outp and each divided output."""
    vdd = corner["vdd"]
    extra = DIVIDER.format(ratio16="{vdd}" if ratio == 16 else "0")

    def make(high, low):
        text = tuning.deck(corner, paths, [(CODE, CONTROL, name)], probes=("outp",) + OUTPUTS,
                           initial={"lat_a": high * vdd, "lat_b": low * vdd}, stop=stop,
                           step=step, extra=extra)
        if STAND_IN not in text:
            raise ngspice.SimulationError("the tuning deck no longer holds the tspc stand-in on outp")
        return text.replace(STAND_IN, "")

    tuning.run_preset(name, make, temp)
    return ngspice.read_table(ngspice.folder() / f"{name}.txt", 1 + len(OUTPUTS))


def oscillation(time, wave, vdd):
    hz, _ = tuning.frequency(time, wave, vdd)
    if hz <= 0:
        raise ngspice.SimulationError(f"no oscillation at code {CODE}, vctrl {CONTROL}")
    return hz


def main():
    corner = ngspice.corner()
    vdd, temp = corner["vdd"], corner["temp"]
    paths = tuning.paths(ngspice.folder())

    # a short run for the frequency sets each ratio's length
    time, waves = simulate(corner, paths, temp, "divider_top_probe", 16, PROBE, STEP)
    probe = oscillation(time, waves[0], vdd)

    good, rates = True, []
    for ratio in RATIOS:
        stop = tuning.SETTLE + ((LEAST + 3) * ratio + 2) / probe
        time, waves = simulate(corner, paths, temp, f"divider_top_{ratio}", ratio, stop,
                               tuning.time_step(probe))
        rates.append(oscillation(time, waves[0], vdd))
        clock = measure.edges(time, waves[0], vdd / 2)
        for output, wave in zip(OUTPUTS, waves[1:]):
            wanted = QUARTER if output == "div4" else ratio
            try:
                divided = measure.edges(time, wave, vdd / 2)
            except ValueError:
                divided = np.array([])
            # the divider leaves its power-up state in its first period (ratio 12 can
            # count 16 once), so that period is not judged
            divided = divided[divided > tuning.SETTLE][1:]
            found = clock_counts(clock, divided) if divided.size >= 2 else np.array([], int)
            good &= exact(found, wanted)
            print(f"ratio {ratio} {output}: {' '.join(str(count) for count in found) or 'no edges'}")
            print(f"{output}{ratio}_periods = {found.size}")
            print(f"{output}{ratio}_count_min = {found.min() if found.size else 0}")
            print(f"{output}{ratio}_count_max = {found.max() if found.size else 0}")
    print(f"divider_top_ghz = {min(rates) / 1e9:.4f}")
    print(f"divider_top_spread_pct = {100 * (max(rates) / min(rates) - 1):.4f}")
    print(f"divider_top_ok = {int(good)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"divider_top: {failure}", file=sys.stderr)
        sys.exit(1)
