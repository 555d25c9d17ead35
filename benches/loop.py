"""Loop bench: the whole transistor loop from a preset band code and vctrl, reference 60 ps early."""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import blocks, measure, model, ngspice, tuning  # noqa: E402

RATIOS = (12, 16)
REFERENCES_MHZ = (250.0, 281.25)


def choice(environment, name, default, read, allowed, meaning):
    text = environment.get(name, "").strip() or default
    try:
        value = read(text)
    except ValueError:
        value = None
    if value not in allowed:
        raise ValueError(f"{name}={text!r}: {meaning}")
    return value


def settings(environment):
    """Divide ratio and reference frequency (Hz) from LOOP_RATIO and LOOP_FREF (MHz), by default
    N = 16 at 250 MHz as the sign-off runs."""
    ratio = choice(environment, "LOOP_RATIO", "16", int, RATIOS, "the ratio must be 12 or 16")
    reference = choice(environment, "LOOP_FREF", "250", float, REFERENCES_MHZ,
                       "the reference must be 250 or 281.25 (MHz)")
    return ratio, reference * 1e6


try:
    RATIO, F_REF = settings(os.environ)
except ValueError as failure:
    sys.exit(f"loop: {failure}")
PERIOD = 1 / F_REF
TARGET = RATIO * F_REF
EARLY = 60e-12
CYCLES = int(os.environ.get("LOOP_CYCLES", "20"))
JUDGED = 10
MEASURED = 8
PHASE_LIMIT = 30e-12
DJ_LIMIT = 5e-12
TIME_STEP = 4e-12
STEP = 20e-12
STEP_CYCLES = 8
NEAR = 3
STEP_PARTS = ("tuning", "injection", "detector", "pump", "window", "filter")
KIT = ("BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R")

BENCH = """
.include {kit}
.include {load}
.include {top}
.param code={code} start={vctrl}
vsupply vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
vsource vdd_source 0 {{vdd}}

* reference and controls through kit buffers
vreference reference 0 {reference}
xreference 0 vdd_source reference ref_in BUFx2_ASAP7_75t_R
venable enable_in 0 {{vdd}}
xenable 0 vdd_source enable_in enable BUFx2_ASAP7_75t_R
vinject inject_in 0 {inject}
xinject 0 vdd_source inject_in inject BUFx2_ASAP7_75t_R
vcode0 b0 0 {{vdd*{bit0}}}
vcode1 b1 0 {{vdd*{bit1}}}
vcode2 b2 0 {{vdd*{bit2}}}
vcode3 b3 0 {{vdd*{bit3}}}
vcode4 b4 0 {{vdd*{bit4}}}
vratio ratio16 0 {{vdd*{ratio16}}}
vhold_low hold_low 0 0
vhold_mid hold_mid 0 0
vhold_high hold_high 0 0

xdut ref_in clk_out div4 phase_ok b0 b1 b2 b3 b4 ratio16 inject enable hold_low hold_mid hold_high
+ vdd 0
+ tyrinjectclock
xserializer clk_out vdd_load 0 serializer_load_lite
xcounter 0 vdd_source div4 div4_load INVx1_ASAP7_75t_R
xstatus 0 vdd_source phase_ok phase_ok_load INVx1_ASAP7_75t_R

* preset vctrl, the latch of the oscillator, and both detector inputs low
.ic v(xdut.vctrl)={{start}} v(xdut.xloop_filter.nz)={{start}} v(xdut.xico.lat_a)={{vdd}}
+ v(xdut.xico.lat_b)=0 v(xdut.xdiv_latch.qb)={{vdd}} v(xdut.xref_latch.qb)={{vdd}}
+ v(xdut.xreplica_outp.qb)={{vdd}} v(xdut.xinj_latch.qb)={{vdd}}
* 1 aF on every node, far below cwire: without it some ff runs stopped on a time step too small
.option cshunt=1e-18
.tran {step:g} {stop:g} 0 {step:g}
.control
option method=trap
run
wrdata {name}.txt v(xdut.outp) v(clk_out) v(xdut.ref_edge) v(xdut.div_edge) v(xdut.vctrl)
+ v(xdut.inj) v(phase_ok) i(vsupply) v(ref_in)
.endc
"""

TRACES = ("outp", "clk_out", "ref_edge", "div_edge", "vctrl", "inj", "phase_ok", "supply", "ref_in")


def preset(corner, paths):
    """Band code and vctrl for the target from the oscillator alone, as the search would pick."""
    def measure_at(points):
        name = f"preset_{len(runs)}"
        runs.append(name)
        ngspice.run_settling(name, tuning.deck(corner, paths, points, step=step, stop=stop))
        found = {}
        for code, control, label in points:
            time, (wave,) = ngspice.read_table(ngspice.folder() / f"{label}.txt", 1)
            found[(code, control)] = tuning.frequency(time, wave, corner["vdd"])[0]
        return found

    # eight periods at the target after the oscillator's settling time, 50 steps a cycle
    stop = tuning.SETTLE + 8 / TARGET
    step = tuning.time_step(1.15 * TARGET)
    runs = []
    low, high = 0, 31
    while low < high:
        middle = (low + high + 1) // 2
        value = measure_at([(middle, 0.20, f"search_{middle}")])[(middle, 0.20)]
        if value <= TARGET * (1 - 0.006):
            low = middle
        else:
            high = middle - 1
    code = low
    ends = measure_at([(code, 0.20, "end_low"), (code, 0.45, "end_high")])
    bottom, top = ends[(code, 0.20)], ends[(code, 0.45)]
    if not bottom <= TARGET <= top:
        raise ngspice.SimulationError(
            f"code {code} spans {bottom / 1e9:.3f}-{top / 1e9:.3f} GHz, not {TARGET / 1e9:.1f}")
    control = 0.20 + 0.25 * (TARGET - bottom) / (top - bottom)
    for _ in range(2):
        value = measure_at([(code, round(control, 4), f"trim_{len(runs)}")])[(code, round(control, 4))]
        gain = (top - bottom) / 0.25
        control = min(max(control + (TARGET - value) / gain, 0.20), 0.45)
    return code, control, (top - bottom) / 0.25


def deck(corner, paths, code, control, reference, inject, stop, name, step=TIME_STEP):
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(5)}
    return BENCH.format(kit=paths["kit"], load=ROOT / "benches/serializer_load.sp",
                        top=ROOT / "ip/tyrinjectclock.sp", code=code, vctrl=f"{control:.5f}",
                        reference=reference, inject=inject, step=step, stop=stop, name=name,
                        ratio16=int(RATIO == 16), **bits)


def traces(name):
    time, waves = ngspice.read_table(ngspice.folder() / f"{name}.txt", len(TRACES))
    return time, dict(zip(TRACES, waves))


def crossings(time, wave, level, rising=True):
    try:
        return measure.edges(time, wave, level, rising=rising)
    except ValueError:
        return np.array([])


def align(corner, paths, code, control):
    """The first divided edge, and the reference-to-ref_edge delay, from one pre-run."""
    vdd = corner["vdd"]
    late = 6e-9
    reference = f"pwl(0 0 {late:g} 0 {late + 20e-12:g} {vdd})"
    ngspice.run_settling("align", deck(corner, paths, code, control, reference, "{vdd}",
                                       late + 0.6e-9, "align"))
    time, wave = traces("align")
    divided = crossings(time, wave["div_edge"], vdd / 2)
    divided = divided[divided < late]
    replica = crossings(time, wave["ref_edge"], vdd / 2)
    replica = replica[replica > late]
    if not len(divided) or not len(replica):
        raise ngspice.SimulationError("pre-run gave no divided edge or no reference edge")
    # from the source's 50% point, so the kit driver's delay is counted too
    delay = replica[0] - (late + 10e-12)
    return divided, delay


def cycles(time, wave, vdd, last):
    """Per reference cycle: outp count, phase error at the detector, vctrl, injection point."""
    reference = crossings(time, wave["ref_edge"], vdd / 2)
    divided = crossings(time, wave["div_edge"], vdd / 2)
    outp = crossings(time, wave["outp"], vdd / 2)
    pulses = crossings(time, wave["inj"], vdd / 2)
    rows = []
    for index in range(len(reference) - 1):
        start, stop = reference[index], reference[index + 1]
        if stop > last:
            break
        count = int(np.sum((outp >= start) & (outp < stop)))
        nearest = divided[np.argmin(abs(divided - start))] if len(divided) else np.nan
        pulse = pulses[(pulses > start - PERIOD / 2) & (pulses < start + PERIOD / 2)]
        tphi = np.nan
        if len(pulse):
            edge = outp[np.argmin(abs(outp - pulse[0]))]
            tphi = pulse[0] - edge
        rows.append({"start": start, "count": count, "error": nearest - start,
                     "vctrl": float(np.interp(start, time, wave["vctrl"])), "tphi": tphi})
    return rows


def drift_ps(rows, gain):
    """Change of the per-cycle detuning T_ref * Kv * dv / f over the measured cycles."""
    change = rows[-1]["vctrl"] - rows[-MEASURED]["vctrl"]
    return abs(change) * gain * PERIOD / TARGET


def settled(rows, gain):
    """First cycle from which the count is exact and the phase inside the window, with vctrl still.

    vctrl is still where its drift over the measured cycles moves the detuning by less than a
    tenth of the jitter limit.
    """
    if drift_ps(rows, gain) > DJ_LIMIT / 10:
        return None
    for first in range(len(rows) - JUDGED + 1):
        if all(row["count"] == RATIO and abs(row["error"]) <= PHASE_LIMIT for row in rows[first:]):
            return first
    return None


def reference_source(start, vdd, count, steps_at=None, step=0.0):
    """The reference as a piecewise-linear source of count cycles, its edges from cycle steps_at
    on moved by step."""
    steps_at = count if steps_at is None else steps_at
    points = ["0 0"]
    for index in range(count + 1):
        edge = start + index * PERIOD + (step if index >= steps_at else 0.0)
        for moment, level in ((edge - 10e-12, 0), (edge + 10e-12, vdd),
                              (edge + PERIOD / 2 - 10e-12, vdd), (edge + PERIOD / 2 + 10e-12, 0)):
            points.append(f"{moment:.6e} {level:g}")
    return "pwl(" + " ".join(points) + ")"


def plot(rows, corner, path):
    """Per-cycle phase error and vctrl of the run, for the datasheet."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    index = np.arange(len(rows))
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(index, [row["error"] * 1e12 for row in rows], marker=".", color="tab:blue")
    upper.axhspan(-PHASE_LIMIT * 1e12, PHASE_LIMIT * 1e12, color="0.9")
    upper.set_ylabel("div_edge - ref_edge (ps)")
    lower.plot(index, [row["vctrl"] for row in rows], marker=".", color="tab:red")
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("reference cycle")
    upper.set_title(f"whole transistor loop, {corner}, N = {RATIO} at {F_REF / 1e6:g} MHz, "
                    f"reference 60 ps early")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def model_step(corner, code):
    """The model's response to the reference step at the transistor run's code, its parameters
    measured in this bench."""
    # the law near the run's code is all the step needs
    codes = tuple(sorted({max(code - NEAR, 0), code, min(code + NEAR, 31)}))
    parameters, _ = blocks.measure_with_figures(corner, parts=STEP_PARTS, codes=codes,
                                                fine_code=code, target=TARGET)
    response = model.step_response(parameters, RATIO == 16, F_REF, STEP, STEP_CYCLES, band=code)
    return parameters, response


def step_error(transistors, modelled):
    """Largest difference of the two step responses over the cycles after the step, as a share
    of the step."""
    transistors, modelled = np.asarray(transistors), np.asarray(modelled)
    if transistors.shape != modelled.shape or not transistors.size:
        raise ValueError(f"step responses of {transistors.shape} and {modelled.shape} cycles")
    return float(np.max(np.abs(transistors - modelled)) / STEP)


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    where = ngspice.folder()
    paths = tuning.paths(where, KIT)
    (where / "cells_read").write_text(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()[:80])

    code, control, gain = preset(corner, paths)
    divided, delay = align(corner, paths, code, control)
    first = divided[0] if divided[0] - EARLY - delay > 0.1e-9 else divided[1]

    # one run from the early start: lock, the measured cycles, then the reference step
    start = first - EARLY - delay
    total = CYCLES + STEP_CYCLES
    body = deck(corner, paths, code, control,
                reference_source(start, vdd, total, CYCLES, STEP), "{vdd}",
                start + (total + 0.5) * PERIOD, "loop")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        lock_run = pool.submit(ngspice.run_settling, "loop", body, timeout=24 * 3600)
        parameters, modelled = model_step(corner, code)
        lock_run.result()

    time, wave = traces("loop")
    everything = cycles(time, wave, vdd, time[-1])
    if len(everything) < total or CYCLES < JUDGED + MEASURED - 2:
        raise ngspice.SimulationError(f"only {len(everything)} reference cycles in the loop run")
    rows = everything[:CYCLES]
    for index, row in enumerate(rows):
        print(f"cycle {index:3d} count {row['count']:2d} error_ps {row['error'] * 1e12:8.2f} "
              f"vctrl {row['vctrl']:.4f} tphi_ps {row['tphi'] * 1e12:7.2f}")
    plot(rows, corner["name"], where / "lock_transient.png")
    begin = settled(rows, gain)
    locked = int(begin is not None)

    # transistor response to the reference step, against the detector error before it
    base = np.mean([row["error"] for row in rows[-2:]])
    after = everything[CYCLES:total]
    response = np.array([row["error"] - base for row in after])
    for mark, row in enumerate(after):
        print(f"step cycle {mark:2d} count {row['count']:2d} error_ps {row['error'] * 1e12:8.2f} "
              f"tphi_ps {row['tphi'] * 1e12:7.2f} response_ps {response[mark] * 1e12:7.2f} "
              f"model_ps {modelled[mark] * 1e12:7.2f}")
    table = ["cycle,error_ps,model_ps"] + [
        f"{index},{value * 1e12:.3f},{other * 1e12:.3f}"
        for index, (value, other) in enumerate(zip(response, modelled))]
    (where / "step_response.csv").write_text("\n".join(table) + "\n")

    # jitter, spur and power over whole reference cycles ending a cycle before the step, since
    # the last cycle's ref_edge comes after the first moved injection
    window = (rows[-MEASURED - 1]["start"], rows[-1]["start"])
    edges = crossings(time, wave["clk_out"], vdd / 2)
    edges = edges[(edges >= window[0]) & (edges < window[1])]
    jitter = measure.dj_pp(edges, F_REF)
    spur = measure.spur_dbc(edges, F_REF)
    keep = (time >= window[0]) & (time <= window[1])
    power = -vdd * np.trapezoid(wave["supply"][keep], time[keep]) / (time[keep][-1] - time[keep][0])
    tphi = np.array([row["tphi"] for row in rows])
    ok = wave["phase_ok"][keep]
    lock_tphi = np.nanmean(tphi[-MEASURED:])
    spent = ngspice.CPU_SECONDS["loop"]

    print(f"run: loop at {corner['name']}, whole transistor loop, N = {RATIO} at "
          f"{F_REF / 1e6:g} MHz ({TARGET / 1e9:g} GHz), {len(rows)} reference cycles from code "
          f"{code} and vctrl {control:.4f} V, reference {EARLY * 1e12:g} ps early; jitter, spur "
          f"and power over the {MEASURED} cycles before the last; {TIME_STEP * 1e12:g} ps "
          f"time-step limit")
    print(f"run: step at {corner['name']}, the same whole transistor run, reference "
          f"{STEP * 1e12:g} ps later from cycle {CYCLES}, against "
          f"the model at the same code with parameters of this bench "
          f"({', '.join(parameters.measured)}); "
          f"step_error_pct is the largest difference over the {STEP_CYCLES} cycles after the "
          f"step as a share of the step")
    print(f"preset_code = {code}")
    print(f"preset_vctrl = {control:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"model_fine_gain_ghz_per_v = {parameters.fine_gain(code, control) / 1e9:.4f}")
    print(f"replica_delay_ps = {delay * 1e12:.2f}")
    print(f"start_error_ps = {rows[0]['error'] * 1e12:.2f}")
    print(f"locked = {locked}")
    print(f"settle_cycles = {begin if locked else len(rows)}")
    print(f"dj_pp_ps = {jitter * 1e12:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"tphi_ps = {lock_tphi * 1e12:.2f}")
    print(f"tphi_min_ps = {np.nanmin(tphi) * 1e12:.2f}")
    foot = blocks.foot(parameters.injection_tphi_s, parameters.injection_delay_s)
    print(f"foot_ps = {foot * 1e12:.2f}")
    print(f"foot_distance_ps = {(lock_tphi - foot) * 1e12:.2f}")
    print(f"phase_error_ps = {np.mean([row['error'] for row in rows[-MEASURED:]]) * 1e12:.2f}")
    print(f"vctrl_final = {rows[-1]['vctrl']:.4f}")
    print(f"vctrl_drift_mv = {(rows[-1]['vctrl'] - rows[-MEASURED]['vctrl']) * 1e3:.4f}")
    print(f"drift_ps_per_cycle = {drift_ps(rows, gain) * 1e12:.4f}")
    print(f"phase_ok_high_pct = {100 * np.mean(ok > vdd / 2):.1f}")
    print(f"step_error_pct = {100 * step_error(response, modelled):.2f}")
    print(f"cpu_s_per_cycle = {spent / total:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
