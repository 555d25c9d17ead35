"""Oscillator bench: ico with band_dac, vtoi and bias over every code and the tuning window."""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import mismatch, model, ngspice, tuning  # noqa: E402
from tyrinjectclock.tuning import (CONTROLS, SETTLE, STOP, deck, frequency, rising,  # noqa: E402
                                   run_preset, time_step)

CODES = range(32)
BAND = (2.8, 4.8)
TARGETS = {16: (4.0, 4.5), 12: (3.0, 3.375)}
WINDOW = 48
PERIODS = 4
NEXT_BAND = 1.15
TOP_STEP = 2e-12
SEEDS = range(1, 21)
CARRIES = (15, 7, 23)
ENDS = (CONTROLS[0], CONTROLS[-1])


def check_bypass(cells, bypass):
    """The bypassed core must equal ico except for the pull-down and set gates."""
    def body(text, name):
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise ngspice.SimulationError(f"no subcircuit {name}")
        rows = []
        for line in match.group(0).splitlines()[1:]:
            line = line.split("$")[0].strip()
            if line and not line.startswith("*") and not re.match(r"n(pull|set)_", line, re.I):
                rows.append(" ".join(line.split()).lower())
        return rows
    if body(cells, "ico") != body(bypass, "ico_bypass"):
        raise ngspice.SimulationError("benches/ico_bypass.sp no longer matches ip/ico.sp")


def edge_rate(time, wave):
    """Mean 20-80% rising slope of a waveform over its own swing, in V/s."""
    keep = time > SETTLE
    time, wave = time[keep], wave[keep]
    low, high = wave.min(), wave.max()
    if high - low < 0.05:
        raise ngspice.SimulationError("pull-down gate does not swing")
    lower = rising(time, wave, low + 0.2 * (high - low), 0)
    upper = rising(time, wave, low + 0.8 * (high - low), 0)
    rates = []
    for start in lower:
        later = upper[upper > start]
        if len(later):
            rates.append(0.6 * (high - low) / (later[0] - start))
    if len(rates) < 2:
        raise ngspice.SimulationError("too few edges at the pull-down gate")
    return float(np.median(rates))


def middle(table, code):
    """A band's frequency at mid-window, taken as the mean of its two ends."""
    return (table[code][0] + table[code][-1]) / 2


def band_pairs(table, low, high):
    """Adjacent codes k, k+1 where either band reaches into low..high GHz."""
    pairs = []
    for code in CODES[:-1]:
        if code not in table or code + 1 not in table:
            continue
        bands = [(table[k][0], table[k][-1]) for k in (code, code + 1)]
        if any(bottom <= high and top >= low for bottom, top in bands):
            pairs.append(code)
    return pairs


def carry_overlaps(corner, paths, cells, bottom, temp):
    """Overlap at the band DAC's carries with threshold mismatch in band_dac, one run a seed.

    Each seed's cells go in place of the plain ones for its run alone.
    """
    vdd = corner["vdd"]
    where = ngspice.folder()
    start, end = CONTROLS[0], CONTROLS[-1]
    missing = [code for carry in CARRIES for code in range(carry - 1, carry + 3) if code not in bottom]
    if missing:
        raise ngspice.SimulationError(f"carry overlaps need the sweep of codes {missing}")
    points = []
    for carry in CARRIES:
        points += [(carry, start, f"carry_{carry}_start"), (carry, end, f"carry_{carry}_end"),
                   (carry + 1, start, f"carry_{carry}_next")]
    # four periods of the slowest band after settling leave three edges under mismatch
    stop = SETTLE + 4 / (min(bottom[carry] for carry in CARRIES) * 1e9)
    plain = os.environ["SIGNOFF_NETLIST"]
    results = []
    for seed in SEEDS:
        text, _ = mismatch.add_threshold_mismatch(cells, ["band_dac"], seed)
        path = where / f"cells_seed{seed}.spice"
        path.write_text(text)
        for _, _, name in points:
            (where / f"{name}.txt").unlink(missing_ok=True)
        os.environ["SIGNOFF_NETLIST"] = str(path)
        try:
            run_preset(f"osc_seed{seed}", lambda high, low: deck(
                corner, paths, points, stop=stop, step=4e-12,
                initial={"lat_a": high * vdd, "lat_b": low * vdd}), temp)
        finally:
            os.environ["SIGNOFF_NETLIST"] = plain
        f = {}
        for code, control, name in points:
            time, (wave,) = ngspice.read_table(where / f"{name}.txt", 1)
            value = frequency(time, wave, vdd)[0]
            if value <= 0:
                raise ngspice.SimulationError(
                    f"no oscillation at seed {seed}, code {code}, vctrl {control}")
            f[code, control] = value / 1e9
        for carry in CARRIES:
            step = f[carry + 1, start] - f[carry, start]
            lsb = (bottom[carry] - bottom[carry - 1] + bottom[carry + 2] - bottom[carry + 1]) / 2
            # a band that starts below the one before it breaks the search: counted as no overlap
            share = (f[carry, end] - f[carry + 1, start]) / step if step > 0 else 0.0
            results.append((seed, carry, share, step / lsb))
    return results


def slope(corner, paths, nearest, table):
    """Edge rate with and without the slope-enhancement block, and the start from both ramps high."""
    vdd, temp = corner["vdd"], corner["temp"]
    where = ngspice.folder()
    # the seb edge rate at the code nearest 4.0 GHz
    probes = ("xico.seb_a", "xico.ramp_a", "outp")
    for name, core in (("seb", "ico"), ("bypass", "ico_bypass")):
        run_preset(f"osc_{name}", lambda high, low: deck(
            corner, paths, [(nearest, CONTROLS[1], name)], core=core, probes=probes,
            initial={"lat_a": high * vdd, "lat_b": low * vdd}), temp)
    rates = {}
    for name, gate in (("seb", 0), ("bypass", 1)):
        time, waves = ngspice.read_table(where / f"{name}.txt", 3)
        rates[name] = edge_rate(time, waves[gate])
        rates[name + "_ghz"] = frequency(time, waves[2], vdd)[0] / 1e9
    ratio = rates["seb"] / rates["bypass"]

    # start from the dead state: both ramps high, both latch nodes low, then enable
    # the bias cell takes up to 15 ns to start at ss, so the run is long
    enable = "pwl(0 0 0.2n 0 0.22n {vdd})"
    run_preset("osc_start", lambda high, low: deck(
        corner, paths, [(nearest, CONTROLS[1], "start")], enable=enable, stop=30e-9, step=2e-12,
        initial={"ramp_a": high * vdd, "ramp_b": high * vdd, "lat_a": low * vdd,
                 "lat_b": low * vdd}), temp)
    time, (wave,) = ngspice.read_table(where / "start.txt", 1)
    edges = rising(time, wave, vdd / 2, 0.2e-9)
    late = edges[edges > time[-1] - 2e-9]
    # the bias is still settling at ss and -40 C, so the frequency is only roughly checked
    started = len(late) >= 4 and abs(
        (len(late) - 1) / (late[-1] - late[0]) / 1e9 / middle(table, nearest) - 1) < 0.1
    start_ns = (edges[2] - 0.2e-9) * 1e9 if len(edges) > 2 else 0.0

    print(f"seb_slope_ratio = {ratio:.3f}")
    print(f"seb_edge_v_per_ps = {rates['seb'] * 1e-12:.4f}")
    print(f"bypass_edge_v_per_ps = {rates['bypass'] * 1e-12:.4f}")
    print(f"bypass_ghz = {rates['bypass_ghz']:.4f}")
    print(f"startup_ok = {int(started)}")
    print(f"startup_ns = {start_ns:.3f}")


def sweep_code(corner, paths, code, stop, step, temp, table):
    """Both window ends of one code into table; returns the settling drift."""
    vdd = corner["vdd"]
    where = ngspice.folder()
    mine = [(code, control, f"sweep_{code}_{index}") for index, control in enumerate(ENDS)]
    run_preset(f"osc_code{code}", lambda high, low: deck(
        corner, paths, mine, step=step, stop=stop,
        initial={"lat_a": high * vdd, "lat_b": low * vdd}), temp)
    drift = 0.0
    for _, control, name in mine:
        time, (wave,) = ngspice.read_table(where / f"{name}.txt", 1)
        value, change = frequency(time, wave, vdd)
        if value <= 0:
            raise ngspice.SimulationError(f"no oscillation at code {code}, vctrl {control}")
        table.setdefault(code, []).append(value / 1e9)
        drift = max(drift, change)
    return drift


def first_cut(corner, paths, code, temp, table):
    """sweep_code with the run's length and step from the first-cut law: four periods at 0.8
    of its bottom, 50 steps a cycle at 1.6 times its top."""
    if code in table:
        return
    law = model.typical()
    stop = min(SETTLE + PERIODS / (0.8 * law.frequency(code, ENDS[0])), STOP)
    sweep_code(corner, paths, code, stop, time_step(1.6 * law.frequency(code, ENDS[-1])), temp,
               table)


def own_rows(corner, paths, cells, temp):
    """The slope-enhancement ratio and the start at the code nearest 4.0 GHz, found by bisection
    on the band centre, and at ss the band overlaps at the DAC's carries under mismatch."""
    table = {}
    low, high = CODES[0], CODES[-1]
    while high - low > 1:
        code = (low + high) // 2
        first_cut(corner, paths, code, temp, table)
        if middle(table, code) < 4.0:
            low = code
        else:
            high = code
    for code in (low, high):
        first_cut(corner, paths, code, temp, table)
    nearest = min((low, high), key=lambda code: abs(middle(table, code) - 4.0))
    print(f"kvco_code = {nearest}")
    print(f"kvco_ghz_per_v = {(table[nearest][-1] - table[nearest][0]) / (ENDS[-1] - ENDS[0]):.4f}")
    slope(corner, paths, nearest, table)

    # the slow corner has the smallest steps near 4.5 GHz, so mismatch is run there alone
    if corner["name"] != "ss":
        return
    for carry in CARRIES:
        for code in range(carry - 1, carry + 3):
            first_cut(corner, paths, code, temp, table)
    bottom = {code: table[code][0] for code in table}
    results = carry_overlaps(corner, paths, cells, bottom, temp)
    for seed in SEEDS:
        mine = [row for row in results if row[0] == seed]
        _, carry, share, step = min(mine, key=lambda row: row[2])
        print(f"seed {seed:2d} worst overlap {share:.4f} steps at carry {carry}-{carry + 1}, "
              f"step {step:.3f} lsb")
    print(f"overlap_mismatch_min_steps = {min(row[2] for row in results):.4f}")
    print(f"carry_step_min_lsb = {min(row[3] for row in results):.3f}")
    print(f"carry_step_max_lsb = {max(row[3] for row in results):.3f}")


def main():
    corner = ngspice.corner()
    where = ngspice.folder()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    bypass = ROOT / "benches/ico_bypass.sp"
    check_bypass(cells, bypass.read_text())
    paths = tuning.paths(where)
    temp = corner["temp"]

    # the rows on the slope-enhancement block, the start and mismatch are judged at the
    # corner's own temperature alone, and the rows of the sweep at the ends of the temperature
    # range alone, so each run measures only the codes its own rows need
    if ngspice.own_temperature():
        own_rows(corner, paths, cells, temp)
        return

    # every code at both window ends, one run a code; each run lasts four periods of the band
    # below it and takes 50 steps a cycle at that band's top plus a step, since the bands rise
    # with the code. Past the first band that starts above the range only the top code is run,
    # for fmax, at 50 steps a cycle at 10 GHz.
    table, drift, stop, step = {}, 0.0, STOP, TOP_STEP
    for code in CODES:
        if code < CODES[-1] and table and table[max(table)][0] > BAND[1]:
            continue
        if code - 1 not in table:
            step = TOP_STEP
        drift = max(drift, sweep_code(corner, paths, code, stop, step, temp, table))
        stop = min(SETTLE + PERIODS / (table[code][0] * 1e9), STOP)
        step = time_step(NEXT_BAND * table[code][-1] * 1e9)

    bottom = {code: table[code][0] for code in table}
    top = {code: table[code][-1] for code in table}
    fmin = min(min(row) for row in table.values())
    fmax = max(max(row) for row in table.values())

    # overlap of adjacent bands inside the required range
    shares = []
    for code in band_pairs(table, *BAND):
        step = bottom[code + 1] - bottom[code]
        shares.append((top[code] - bottom[code + 1]) / step)
    if not shares:
        print(f"no band reaches {BAND[0]} to {BAND[1]} GHz")

    # band steps and overlaps in search counts near each ratio's targets
    counts = {}
    for ratio, (low, high) in TARGETS.items():
        count = 4 / (ratio * WINDOW)
        pairs = band_pairs(table, low, high)
        if not pairs:
            print(f"no band reaches {low} to {high} GHz")
            continue
        counts[f"step{ratio}_min_counts"] = min(
            (bottom[k + 1] - bottom[k]) / bottom[k] / count for k in pairs)
        counts[f"overlap{ratio}_min_counts"] = min(
            (top[k] - bottom[k + 1]) / bottom[k + 1] / count for k in pairs)

    # fine gain at the code nearest 4.0 GHz
    nearest = min(table, key=lambda code: abs(middle(table, code) - 4.0))
    kvco = (top[nearest] - bottom[nearest]) / (CONTROLS[-1] - CONTROLS[0])

    lines = [f"f(code, vctrl) in GHz at {temp:g} C, vctrl {' '.join(f'{c:.3f}' for c in ENDS)}"]
    lines += [f"code {code:2d} " + " ".join(f"{value:.4f}" for value in table[code]) for code in table]
    (where / f"osc_table_{temp:g}C.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line.replace("=", " "))

    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    if shares:
        print(f"overlap_min_steps = {min(shares):.4f}")
    for name, value in counts.items():
        print(f"{name} = {value:.3f}")
    print(f"kvco_code = {nearest}")
    print(f"kvco_ghz_per_v = {kvco:.4f}")
    print(f"settle_drift_pct = {100 * drift:.4f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as failure:
        print(f"osc: {failure}", file=sys.stderr)
        sys.exit(1)
