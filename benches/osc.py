"""Oscillator bench: ico with band_dac, vtoi and bias over every code and the tuning window."""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import mismatch, ngspice  # noqa: E402

CODES = range(32)
CONTROLS = (0.20, 0.325, 0.45)
BAND = (2.8, 4.8)
TARGETS = {16: (4.0, 4.5), 12: (3.0, 3.375)}
WINDOW = 48
KIT = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")
SETTLE = 0.3e-9
STOP = 3.5e-9
PERIODS = 6
PRESETS = ((0.9, 0.1), (0.8, 0.2), (0.95, 0.05))
SEEDS = range(1, 21)
CARRIES = (15, 7, 23)

CIRCUIT = """
.include {kit}
.include {bypass}
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 control=0.325

* the bias loop needs help at the operating point, and gmin stepping trips a
* singular matrix in the latch, so source stepping is used instead
.option gminsteps=0
vsupply vdd 0 {{vdd}}

* enable through a kit buffer
venable enable_in 0 {enable}
xenable 0 vdd enable_in bias_en BUFx2_ASAP7_75t_R

vcode0 b0 0 {{bit0*vdd}}
vcode1 b1 0 {{bit1*vdd}}
vcode2 b2 0 {{bit2*vdd}}
vcode3 b3 0 {{bit3*vdd}}
vcode4 b4 0 {{bit4*vdd}}
vcontrol vctrl 0 {{control}}

xbias bias_en nbias icp vlow vhigh vdd 0 bias
xdac itune b0 b1 b2 b3 b4 nbias vdd 0 band_dac
xvtoi vctrl itune nbias vdd 0 vtoi
Ncp_load icp icp vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n

* no injection: inj held low
xico itune 0 bias_en outp outn vdd 0 {core}

* outp and outn each see an out_buffer input and a tspc clock input
xbuffer_p 0 vdd outp buffer_p INVx2_ASAP7_75t_R
xclock_p 0 vdd outp clock_p INVx1_ASAP7_75t_R
xbuffer_n 0 vdd outn buffer_n INVx2_ASAP7_75t_R
xclock_n 0 vdd outn clock_n INVx1_ASAP7_75t_R
"""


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


def deck(corner, paths, points, core="ico", probes=("outp",), enable="{vdd}", initial=None,
         stop=STOP, step=1e-12):
    """One ngspice run over (code, control, name) points, each written to its own table."""
    initial = initial or {"lat_a": 0.9 * corner["vdd"], "lat_b": 0.1 * corner["vdd"]}
    lines = [CIRCUIT.format(kit=paths["kit"], bypass=paths["bypass"], core=core,
                            enable=enable)]
    lines.append(".ic " + " ".join(f"v(xico.{node})={value:.4f}" for node, value in initial.items()))
    lines.append(f".tran {step:g} {stop:g} 0 {step:g}")
    lines.append(".control")
    lines.append("option method=trap")
    vectors = " ".join(f"v({probe})" for probe in probes)
    for code, control, name in points:
        for bit in range(5):
            lines.append(f"alterparam bit{bit}={(code >> bit) & 1}")
        lines.append(f"alterparam control={control}")
        lines.append("reset")
        lines.append("run")
        lines.append(f"wrdata {name}.txt {vectors}")
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def run_preset(name, make, temp):
    """Run a deck built by make(high, low), the latch preset as fractions of vdd.

    Where the operating point fails, the other presets and then the other solver settings
    are tried in a fixed order; a setting that the deck already holds is not tried again.
    """
    decks = (ngspice.with_solver(make(high, low), option)
             for option in ngspice.SOLVERS if not option or option not in CIRCUIT
             for high, low in PRESETS)
    return ngspice.run_first(name, decks, temp=temp, timeout=1500)


def rising(time, wave, level, after):
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0]
    cross = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (
        wave[index + 1] - wave[index])
    return cross[cross > after]


def frequency(time, wave, vdd):
    """Mean frequency from the rising edges after settling, and the drift between halves."""
    edges = rising(time, wave, vdd / 2, SETTLE)
    if len(edges) < 3:
        return 0.0, 0.0
    periods = np.diff(edges)
    half = len(periods) // 2
    drift = abs(periods[:half].mean() - periods[half:].mean()) / periods.mean()
    return (len(edges) - 1) / (edges[-1] - edges[0]), drift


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


def band_pairs(table, low, high):
    """Adjacent codes k, k+1 where either band reaches into low..high GHz."""
    pairs = []
    for code in CODES[:-1]:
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
        (len(late) - 1) / (late[-1] - late[0]) / 1e9 / table[nearest][1] - 1) < 0.1
    start_ns = (edges[2] - 0.2e-9) * 1e9 if len(edges) > 2 else 0.0

    print(f"seb_slope_ratio = {ratio:.3f}")
    print(f"seb_edge_v_per_ps = {rates['seb'] * 1e-12:.4f}")
    print(f"bypass_edge_v_per_ps = {rates['bypass'] * 1e-12:.4f}")
    print(f"bypass_ghz = {rates['bypass_ghz']:.4f}")
    print(f"startup_ok = {int(started)}")
    print(f"startup_ns = {start_ns:.3f}")


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    where = ngspice.folder()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    bypass = ROOT / "benches/ico_bypass.sp"
    check_bypass(cells, bypass.read_text())
    paths = {"kit": ngspice.kit_cells(where, KIT), "bypass": bypass}
    temp = corner["temp"]

    # every code and window point, one run a code, 50 steps a cycle at 10 GHz; each run
    # lasts six periods of the band below it, since the bands rise with the code
    table, drift, stop = {}, 0.0, STOP
    for code in CODES:
        mine = [(code, control, f"sweep_{code}_{index}") for index, control in enumerate(CONTROLS)]
        run_preset(f"osc_code{code}", lambda high, low: deck(
            corner, paths, mine, step=2e-12, stop=stop,
            initial={"lat_a": high * vdd, "lat_b": low * vdd}), temp)
        for _, control, name in mine:
            time, (wave,) = ngspice.read_table(where / f"{name}.txt", 1)
            value, change = frequency(time, wave, vdd)
            if value <= 0:
                raise ngspice.SimulationError(f"no oscillation at code {code}, vctrl {control}")
            table.setdefault(code, []).append(value / 1e9)
            drift = max(drift, change)
        stop = min(SETTLE + PERIODS / (table[code][0] * 1e9), STOP)

    bottom = {code: table[code][0] for code in CODES}
    top = {code: table[code][-1] for code in CODES}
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
    nearest = min(CODES, key=lambda code: abs(table[code][1] - 4.0))
    kvco = (top[nearest] - bottom[nearest]) / (CONTROLS[-1] - CONTROLS[0])

    lines = [f"f(code, vctrl) in GHz at {temp:g} C, vctrl {' '.join(f'{c:.3f}' for c in CONTROLS)}"]
    lines += [f"code {code:2d} " + " ".join(f"{value:.4f}" for value in table[code]) for code in CODES]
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

    # the rows on the slope-enhancement block, the start and mismatch are judged at the
    # corner's own temperature alone, so the other temperatures leave them out
    if not ngspice.own_temperature():
        print(f"at {temp:g} C only the sweep is run: the other rows are judged at the "
              "corner's own temperature")
        return
    slope(corner, paths, nearest, table)

    # the slow corner has the smallest steps near 4.5 GHz, so mismatch is run there alone
    if corner["name"] != "ss":
        return
    results = carry_overlaps(corner, paths, cells, bottom, temp)
    for seed in SEEDS:
        mine = [row for row in results if row[0] == seed]
        _, carry, share, step = min(mine, key=lambda row: row[2])
        print(f"seed {seed:2d} worst overlap {share:.4f} steps at carry {carry}-{carry + 1}, "
              f"step {step:.3f} lsb")
    print(f"overlap_mismatch_min_steps = {min(row[2] for row in results):.4f}")
    print(f"carry_step_min_lsb = {min(row[3] for row in results):.3f}")
    print(f"carry_step_max_lsb = {max(row[3] for row in results):.3f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as failure:
        print(f"osc: {failure}", file=sys.stderr)
        sys.exit(1)
