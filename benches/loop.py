"""Loop bench: the whole transistor loop from a preset band code and filter, reference 60 ps early,
and beside it a second whole run from the settled lock through two reference steps."""

import concurrent.futures
import copy
import dataclasses
import os
import pathlib
import resource
import sys
import time as clock_time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import blocks, measure, model, ngspice, plots, tuning  # noqa: E402
from tyrinjectclock.loop_settings import cycles, settings, shape  # noqa: E402
from tyrinjectclock.sources import Clock, Edges  # noqa: E402

try:
    RATIO, F_REF = settings(os.environ)
    DUTY, EDGE = shape(os.environ)
    # the lock run holds the injection's pull-in from the early start and the measured cycles
    # after it; with 18 cycles the end of the pull-in at ss fell into the measured cycles
    CYCLES = cycles(os.environ)
except ValueError as failure:
    sys.exit(f"loop: {failure}")
PERIOD = 1 / F_REF
TARGET = RATIO * F_REF
EARLY = 60e-12
JUDGED = 10
MEASURED = 8
PHASE_LIMIT = 30e-12
DJ_LIMIT = 5e-12
# a 4 ps step clips the injection pulse at ff and loses the replica pulse at N = 12
TIME_STEP = 2e-12
STEP = 20e-12
STEP_CYCLES = 8
# a second step of about half the injection pulse, on the slope of D at the lock point, once the
# injection's response to the first has died out; its first two cycles give 1 - e1/e0
SECOND_AFTER = 12
SECOND_STEP = 4e-12
SECOND_CYCLES = 2
# cycles of the step run from the settled preset before the first step
STEP_SETTLE = 6
# the oscillator's start from its preset latch is left out of its frequency in the pre-run
FREE_FROM = 0.5e-9
# model cycles over which the start's pump charge is taken off the preset
PULL_IN = 8
PRESET_ROUNDS = 3
NEAR = 3
STEP_PARTS = ("tuning", "injection", "detector", "pump", "window", "filter")
KIT = ("BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R")
# the serializer's first level of kit inverters, with its resistors merged
LOAD_CELLS = ("INVx4_ASAP7_75t_R",)
DRIVERS = ROOT / "benches/drivers.sp"

BENCH = """
.include {drivers}
.include {cells}
.include {load}
.include {top}
.param start={vctrl} start_nz={nz}
vsupply vdd 0 {{vdd}}
vload vdd_load 0 {{vdd}}
vsource vdd_source 0 {{vdd}}

* reference and controls through the bench's drivers; the reference source has no breakpoint
{reference}
xreference reference ref_in vdd_source 0 bench_buffer
venable enable_in 0 {{vdd}}
xenable enable_in enable vdd_source 0 bench_buffer
vinject inject_in 0 {{vdd}}
xinject inject_in inject vdd_source 0 bench_buffer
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
xcounter div4 div4_load vdd_source 0 bench_inverter
xstatus phase_ok phase_ok_load vdd_source 0 bench_inverter

* preset filter, the latch of the oscillator, both detector inputs low and both detector latches
* clear: the operating point can leave the UP latch at mid-rail with DN set, which pumps vctrl
* down until the first reference edge
.ic v(xdut.vctrl)={{start}} v(xdut.xloop_filter.nz)={{start_nz}} v(xdut.xico.lat_a)={{vdd}}
+ v(xdut.xico.lat_b)=0 v(xdut.xdiv_latch.qb)={{vdd}} v(xdut.xref_latch.qb)={{vdd}}
+ v(xdut.xreplica_outp.qb)={{vdd}} v(xdut.xinj_latch.qb)={{vdd}}
+ v(xdut.xpfd.u_qb)={{vdd}} v(xdut.xpfd.u_q)=0 v(xdut.xpfd.d_qb)={{vdd}} v(xdut.xpfd.d_q)=0
{divider}
.tran {step:g} {stop:g} 0 {step:g}
.control
option method=trap
run
wrdata {name}.txt v(xdut.outp) v(clk_out) v(xdut.ref_edge) v(xdut.div_edge) v(xdut.vctrl)
+ v(xdut.inj) v(phase_ok) i(vsupply) v(ref_in)
.endc
"""

# the operating point leaves the divide-by-3/4 counter of the divider between states (first and
# next at mid-rail at ff, N = 12), and it can fall into the state that the divide-by-3 sequence
# does not pass through, whose first turn is 16 periods; both flops start at 0 instead, with
# their master and slave nodes to match, from where either ratio runs its own sequence
DIVIDER_IC = """.ic v(xdut.xdivider.first)=0 v(xdut.xdivider.second)=0 v(xdut.xdivider.next)={vdd}
+ v(xdut.xdivider.f_x)=0 v(xdut.xdivider.f_m)={vdd} v(xdut.xdivider.f_z)={vdd}
+ v(xdut.xdivider.s_x)={vdd} v(xdut.xdivider.s_m)=0 v(xdut.xdivider.s_z)={vdd}"""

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




def deck(corner, cells, code, vctrl, nz, reference, stop, name, step=TIME_STEP):
    """The whole loop from the filter preset (vctrl and C1's node nz), reference a source line
    driving node reference."""
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(5)}
    return BENCH.format(drivers=DRIVERS, cells=cells, load=ROOT / "benches/serializer_load.sp",
                        top=ROOT / "ip/tyrinjectclock.sp", vctrl=f"{vctrl:.5f}", nz=f"{nz:.5f}",
                        reference=reference, divider=DIVIDER_IC, step=step, stop=stop,
                        name=name, ratio16=int(RATIO == 16), **bits)


def traces(name):
    time, waves = ngspice.read_table(ngspice.folder() / f"{name}.txt", len(TRACES))
    return time, dict(zip(TRACES, waves))


def crossings(time, wave, level, rising=True):
    try:
        return measure.edges(time, wave, level, rising=rising)
    except ValueError:
        return np.array([])


def align(corner, cells, code, control, name="align"):
    """The first divided edge, the reference-to-ref_edge delay and the oscillator's frequency
    before the first divided edge, from one pre-run of the whole loop at vctrl control."""
    vdd = corner["vdd"]
    late = 6e-9
    reference = Edges((late,), edge=EDGE).source("reference", "reference", vdd)
    ngspice.run_settling(name, deck(corner, cells, code, control, control, reference,
                                    late + 0.6e-9, name))
    time, wave = traces(name)
    divided = crossings(time, wave["div_edge"], vdd / 2)
    divided = divided[divided < late]
    replica = crossings(time, wave["ref_edge"], vdd / 2)
    replica = replica[replica > late]
    if not len(divided) or not len(replica):
        raise ngspice.SimulationError(f"{name}: pre-run gave no divided edge or no reference edge")
    # from the source's middle crossing, so the driver's delay is counted too
    delay = replica[0] - late
    # vctrl stands at its preset until the first divided edge starts the pump
    edges = crossings(time, wave["outp"], vdd / 2)
    edges = edges[(edges > FREE_FROM) & (edges < divided[0])]
    if len(edges) < 4:
        raise ngspice.SimulationError(f"{name}: {len(edges)} oscillator edges before the first "
                                      f"divided edge")
    return divided, delay, (len(edges) - 1) / (edges[-1] - edges[0])


def aligned(corner, cells, code, control, gain):
    """vctrl that gives the target in the whole loop, and the pre-run from it.

    The preset's oscillator runs with the tuning bench's loads; in the whole loop its outputs
    drive the real buffer, divider and retimers, so its frequency at the same vctrl differs. One
    pre-run measures it there and moves vctrl by the gain, a second aligns the start from the
    moved vctrl. Returns that vctrl, the first divided edges, the delay, and the frequency in the
    whole loop before and after the move.
    """
    _, _, before = align(corner, cells, code, control, "align_preset")
    moved = min(max(control + (TARGET - before) / gain, 0.20), 0.45)
    divided, delay, after = align(corner, cells, code, moved)
    return moved, divided, delay, before, after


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


def reference_clock(first_rise, steps=()):
    """The reference from first_rise on, its edges moved by each (edge index, shift) of steps."""
    return Clock(F_REF, first_rise, duty=DUTY, edge=EDGE, steps=tuple(steps))


def reference_line(reference, vdd):
    return reference.gated_source("reference", "reference", vdd)


def plot(rows, predicted, corner, path):
    """Per-cycle phase error and vctrl of the run with the model's error, as the datasheet
    draws it from the run folder."""
    heading = (f"Lock transient, loop bench at {corner}, whole transistor loop (schematic)\n"
               f"N = {RATIO} at {F_REF / 1e6:g} MHz, reference {EARLY * 1e12:g} ps early, model "
               f"from the bench's own block measurements")
    plots._lock_figure(list(range(len(rows))), [row["error"] * 1e12 for row in rows],
                       [sample.error_s * 1e12 for sample in predicted[:len(rows)]],
                       [row["vctrl"] for row in rows], heading, PHASE_LIMIT * 1e12, path)


def model_parameters(corner, code):
    """The model's parameters at the transistor run's code, measured in this bench."""
    # the law near the run's code is all the runs need
    codes = tuple(sorted({max(code - NEAR, 0), code, min(code + NEAR, 31)}))
    parameters, _ = blocks.measure_with_figures(corner, parts=STEP_PARTS, codes=codes,
                                                fine_code=code, target=TARGET)
    return parameters


def model_cycles(loop, code, count):
    return [loop.cycle(code, True, True, False, False, False) for _ in range(count)]


def early_loop(parameters, state):
    """A model loop from the filter state (vctrl, C1 voltage) with the bench's early start."""
    loop = model.Loop(parameters, RATIO == 16, F_REF, start_error=EARLY, vctrl=state[0],
                      bias_up=True)
    loop.state = tuple(state)
    return loop


def model_start(parameters, code):
    """The model's settled lock at code, and the filter state from which the model, started with
    the bench's 60 ps early reference, is settled once the start has been pulled in.

    The pull-in leaves the pump's charge on C1, which the tracking loop takes 20 to 60 cycles to
    remove, so the C1 voltage that the model's pull-in adds is taken off the settled state, in a
    few rounds. Returns the settled point, that preset, what is left of the C1 error after the
    pull-in, and the model's cycles from the preset over the lock run.
    """
    point = model.lock_point(parameters, RATIO == 16, F_REF, band=code)
    if not point["settled"]:
        raise ngspice.SimulationError(f"the model does not settle into lock at code {code}")
    target = tuple(float(value) for value in point["loop"].state)
    state = target
    for round in range(PRESET_ROUNDS + 1):
        loop = early_loop(parameters, state)
        model_cycles(loop, code, PULL_IN)
        miss = float(loop.state[1]) - target[1]
        if round < PRESET_ROUNDS:
            state = (state[0] - miss, state[1] - miss)
    samples = model_cycles(early_loop(parameters, state), code, CYCLES)
    return point, state, miss, samples


def model_steps(parameters, point, code):
    """The model's detector error in each cycle from the 20 ps step on, the second step
    SECOND_AFTER cycles later, against its settled error; and the same second step with the
    pump's currents off, which leaves the injection's share of the correction."""
    loop = copy.deepcopy(point["loop"])
    loop.step_reference(STEP)
    first = [sample.error_s for sample in model_cycles(loop, code, SECOND_AFTER)]
    quiet = copy.deepcopy(loop)
    quiet.parameters = dataclasses.replace(
        parameters, pump_up_inj_a=[0.0] * len(parameters.pump_v),
        pump_dn_inj_a=[0.0] * len(parameters.pump_v))
    errors = []
    for run in (loop, quiet):
        run.step_reference(SECOND_STEP)
        errors.append(first + [sample.error_s for sample in
                               model_cycles(run, code, SECOND_CYCLES)])
    return tuple(np.array(values) - point["error_s"] for values in errors)


def first_cycle_correction(errors):
    """1 - e1/e0 at the second step: e0 and e1 the errors of its first two cycles against the
    mean of the two cycles before it; errors run from the first step on."""
    base = np.mean(errors[SECOND_AFTER - 2:SECOND_AFTER])
    return float(1 - (errors[SECOND_AFTER + 1] - base) / (errors[SECOND_AFTER] - base))


def step_error(transistors, modelled):
    """Largest difference of the two step responses over the cycles after the step, as a share
    of the step."""
    transistors, modelled = np.asarray(transistors), np.asarray(modelled)
    if transistors.shape != modelled.shape or not transistors.size:
        raise ValueError(f"step responses of {transistors.shape} and {modelled.shape} cycles")
    return float(np.max(np.abs(transistors - modelled)) / STEP)


def cpu_seconds():
    """CPU time of this bench so far, its own and that of every ngspice run it waited for."""
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def main():
    began = clock_time.monotonic()
    corner = ngspice.corner()
    vdd = corner["vdd"]
    where = ngspice.folder()
    paths = tuning.paths(where, KIT)
    cells = ngspice.merged_kit_cells(where, LOAD_CELLS)
    (where / "cells_read").write_text(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()[:80])

    code, control, gain = preset(corner, paths)
    # the model's parameters come first, since the filter preset comes from the model's settled
    # state
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        started = pool.submit(aligned, corner, cells, code, control, gain)
        parameters = model_parameters(corner, code)
        loop_control, divided, delay, free_before, free_after = started.result()
    point, state, left, predicted = model_start(parameters, code)
    free = parameters.vctrl_for(code, TARGET)
    if free is None:
        raise ngspice.SimulationError(f"the model's fine range at code {code} misses the target")
    settled_state = [float(value) for value in point["loop"].state]
    # the model's filter states against its own free-running vctrl at the target, on the
    # transistors' free-running vctrl in the whole loop
    lock_filter = [loop_control + value - free for value in state]
    step_filter = [loop_control + value - free for value in settled_state]
    first = divided[0] if divided[0] - EARLY - delay > 0.1e-9 else divided[1]

    # the lock run from the early start, and beside it the step run from the settled lock at the
    # model's settled detector error
    start = first - EARLY - delay
    lock_body = deck(corner, cells, code, *lock_filter,
                     reference_line(reference_clock(start), vdd),
                     start + (CYCLES + 0.5) * PERIOD, "loop")
    step_start = first - delay - point["error_s"]
    first_at = STEP_SETTLE
    second_at = first_at + SECOND_AFTER
    step_count = second_at + SECOND_CYCLES
    stepped = reference_clock(step_start, ((first_at, STEP), (second_at, SECOND_STEP)))
    step_body = deck(corner, cells, code, *step_filter, reference_line(stepped, vdd),
                     step_start + (step_count + 0.5) * PERIOD, "step")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(ngspice.run_settling, name, body, timeout=24 * 3600)
                for name, body in (("loop", lock_body), ("step", step_body))]
        for run in runs:
            run.result()

    time, wave = traces("loop")
    rows = cycles(time, wave, vdd, time[-1])
    if len(rows) < CYCLES or CYCLES < JUDGED + MEASURED - 2:
        raise ngspice.SimulationError(f"only {len(rows)} reference cycles in the loop run")
    rows = rows[:CYCLES]
    for index, row in enumerate(rows):
        print(f"cycle {index:3d} count {row['count']:2d} error_ps {row['error'] * 1e12:8.2f} "
              f"vctrl {row['vctrl']:.4f} tphi_ps {row['tphi'] * 1e12:7.2f} "
              f"model_error_ps {predicted[index].error_s * 1e12:8.2f}")
    plot(rows, predicted, corner["name"], where / "lock_transient.png")
    begin = settled(rows, gain)
    locked = int(begin is not None)

    # transistor responses to the two reference steps, against the detector error before the
    # first
    step_time, step_wave = traces("step")
    stepping = cycles(step_time, step_wave, vdd, step_time[-1])
    if len(stepping) < step_count:
        raise ngspice.SimulationError(f"only {len(stepping)} reference cycles in the step run")
    for index, row in enumerate(stepping[:first_at]):
        print(f"settle cycle {index:2d} count {row['count']:2d} "
              f"error_ps {row['error'] * 1e12:8.2f} vctrl {row['vctrl']:.4f}")
    base = np.mean([row["error"] for row in stepping[first_at - 2:first_at]])
    after = stepping[first_at:step_count]
    response = np.array([row["error"] - base for row in after])
    modelled, injected = model_steps(parameters, point, code)
    for mark, row in enumerate(after):
        print(f"step cycle {mark:2d} count {row['count']:2d} error_ps {row['error'] * 1e12:8.2f} "
              f"tphi_ps {row['tphi'] * 1e12:7.2f} response_ps {response[mark] * 1e12:7.2f} "
              f"model_ps {modelled[mark] * 1e12:7.2f}")
    table = ["cycle,step_ps,error_ps,model_ps"] + [
        f"{index},{(STEP + (SECOND_STEP if index >= SECOND_AFTER else 0)) * 1e12:g},"
        f"{value * 1e12:.3f},{other * 1e12:.3f}"
        for index, (value, other) in enumerate(zip(response, modelled))]
    (where / "step_response.csv").write_text("\n".join(table) + "\n")
    correction = first_cycle_correction(response)
    modelled_correction = first_cycle_correction(modelled)
    injection_alone = first_cycle_correction(injected)
    small = model.step_response(parameters, RATIO == 16, F_REF, SECOND_STEP, SECOND_CYCLES,
                                band=code)
    from_settled = float(1 - small[1] / small[0])

    # jitter, spur and power over whole reference cycles ending a cycle before the end of the
    # lock run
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
    lock_cpu, step_cpu = ngspice.CPU_SECONDS["loop"], ngspice.CPU_SECONDS["step"]
    simulated = CYCLES + 0.5 + step_count + 0.5

    print(f"run: loop at {corner['name']}, whole transistor loop, N = {RATIO} at "
          f"{F_REF / 1e6:g} MHz ({TARGET / 1e9:g} GHz), {len(rows)} reference cycles from code "
          f"{code} with the filter preset from the model's settled state for the same start, "
          f"reference {EARLY * 1e12:g} ps early, {100 * DUTY:g}% duty, {EDGE * 1e12:g} ps "
          f"edges; jitter, spur and power over the {MEASURED} cycles before the last; "
          f"{TIME_STEP * 1e12:g} ps time-step limit")
    print(f"run: step at {corner['name']}, a second whole transistor run from the model's "
          f"settled filter and detector error, reference {STEP * 1e12:g} ps later from cycle "
          f"{first_at} and {SECOND_STEP * 1e12:g} ps more from cycle {second_at}, against the "
          f"model at the same code with parameters of this bench "
          f"({', '.join(parameters.measured)}) from its settled lock; step_error_pct is the "
          f"largest difference over the {STEP_CYCLES} cycles after the first step as a share "
          f"of the step, first_cycle_correction is 1 - e1/e0 at the second step")
    print(f"preset_code = {code}")
    print(f"preset_vctrl = {control:.4f}")
    print(f"loop_free_ghz = {free_before / 1e9:.5f}")
    print(f"loop_vctrl = {loop_control:.5f}")
    print(f"loop_free_moved_ghz = {free_after / 1e9:.5f}")
    print(f"preset_filter_vctrl = {lock_filter[0]:.5f}")
    print(f"preset_filter_nz = {lock_filter[1]:.5f}")
    print(f"model_settled_shift_mv = {(settled_state[1] - free) * 1e3:.3f}")
    print(f"model_pull_in_charge_mv = {(settled_state[1] - state[1]) * 1e3:.3f}")
    print(f"model_preset_miss_mv = {left * 1e3:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"model_fine_gain_ghz_per_v = {parameters.fine_gain(code, control) / 1e9:.4f}")
    print(f"replica_delay_ps = {delay * 1e12:.2f}")
    print(f"reference_duty_pct = {100 * DUTY:g}")
    print(f"reference_edge_ps = {EDGE * 1e12:g}")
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
    print(f"phase_error_ps = {np.mean([row['error'] for row in rows[-JUDGED:]]) * 1e12:.2f}")
    print(f"model_phase_error_ps = {point['error_s'] * 1e12:.2f}")
    print(f"model_judged_error_ps = "
          f"{np.mean([sample.error_s for sample in predicted[-JUDGED:]]) * 1e12:.2f}")
    print(f"vctrl_final = {rows[-1]['vctrl']:.4f}")
    print(f"vctrl_drift_mv = {(rows[-1]['vctrl'] - rows[-MEASURED]['vctrl']) * 1e3:.4f}")
    print(f"drift_ps_per_cycle = {drift_ps(rows, gain) * 1e12:.4f}")
    print(f"phase_ok_high_pct = {100 * np.mean(ok > vdd / 2):.1f}")
    print(f"step_start_error_ps = {stepping[0]['error'] * 1e12:.2f}")
    print(f"step_base_error_ps = {base * 1e12:.2f}")
    print(f"step_error_pct = "
          f"{100 * step_error(response[:STEP_CYCLES], modelled[:STEP_CYCLES]):.2f}")
    print(f"second_step_base_ps = "
          f"{np.mean(response[SECOND_AFTER - 2:SECOND_AFTER]) * 1e12:.2f}")
    print(f"model_second_step_base_ps = "
          f"{np.mean(modelled[SECOND_AFTER - 2:SECOND_AFTER]) * 1e12:.2f}")
    print(f"second_step_ps = {SECOND_STEP * 1e12:g}")
    print(f"pulse_width_ps = {parameters.pulse_width_s * 1e12:.2f}")
    print(f"first_cycle_correction = {correction:.4f}")
    print(f"model_first_cycle_correction = {modelled_correction:.4f}")
    print(f"model_first_cycle_correction_settled = {from_settled:.4f}")
    print(f"model_injection_share = {injection_alone:.4f}")
    print(f"model_loop_share = {modelled_correction - injection_alone:.4f}")
    print(f"first_cycle_correction_signed_diff = {correction - modelled_correction:.4f}")
    print(f"first_cycle_correction_diff = {abs(correction - modelled_correction):.4f}")
    print(f"lock_run_cpu_s = {lock_cpu:.0f}")
    print(f"step_run_cpu_s = {step_cpu:.0f}")
    print(f"cpu_s_per_cycle = {(lock_cpu + step_cpu) / simulated:.2f}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}")
    print(f"bench_wall_s = {clock_time.monotonic() - began:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"loop: {failure}", file=sys.stderr)
        sys.exit(1)
