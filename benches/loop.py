"""Loop bench: the whole transistor loop from a preset band code and filter, reference 60 ps early,
and beside it a second whole run from the settled lock through two reference steps. The two runs
are preset either side of the model's settled filter, so that their drifts give the transistors'
own settled lock point and pole."""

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
from tyrinjectclock import blocks, lock_point, measure, model, ngspice, plots, tuning  # noqa: E402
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
# cycles of the step run from the settled preset before the first step; its drift is read over
# the cycles from SETTLE_FROM on
STEP_SETTLE = 6
SETTLE_FROM = 2
# cycles before the second step through which its run's drift is drawn
SECOND_FIT = 3
# each run's lock point about this far in t_phi from the model's, the lock run earlier and the
# step run later
SIDE = 2e-12
# the reference's source impedance, a clock driver's output resistance
SOURCE_OHMS = 1000
# the oscillator's start from its preset latch is left out of its frequency in the pre-run
FREE_FROM = 0.5e-9
# model cycles over which the start's pump charge is taken off the preset
PULL_IN = 8
PRESET_ROUNDS = 3
# model cycles after a filter offset to a run's own lock point beside the settled one, and the
# offset that the side is scaled from
SIDE_CYCLES = 8
PROBE = 1e-3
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

* reference through its source impedance, with the edge of the setting at ref_in; controls
* through the bench's drivers; the reference source has no breakpoint
{reference}
Rreference reference ref_in {source_ohms}
Cw_ref_in ref_in 0 {{cwire}}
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
+ v(xdut.inj) v(phase_ok) i(vsupply) v(ref_in) v(xdut.xloop_filter.nz)
.endc
"""

# the operating point leaves the divide-by-3/4 counter of the divider between states (first and
# next at mid-rail at ff, N = 12), and it can fall into the state that the divide-by-3 sequence
# does not pass through, whose first turn is 16 periods; both flops start at 0 instead, with
# their master and slave nodes to match, from where either ratio runs its own sequence
DIVIDER_IC = """.ic v(xdut.xdivider.first)=0 v(xdut.xdivider.second)=0 v(xdut.xdivider.next)={vdd}
+ v(xdut.xdivider.f_x)=0 v(xdut.xdivider.f_m)={vdd} v(xdut.xdivider.f_z)={vdd}
+ v(xdut.xdivider.s_x)={vdd} v(xdut.xdivider.s_m)=0 v(xdut.xdivider.s_z)={vdd}"""

TRACES = ("outp", "clk_out", "ref_edge", "div_edge", "vctrl", "inj", "phase_ok", "supply", "ref_in",
          "nz")
def preset(corner, paths):
    """Band code and vctrl for the target from the oscillator alone, by the band search's rule:
    the code whose frequency at the window's middle is nearest the target. Returns the code, the
    vctrl that gives the target there, the gain over the window and the window (low, mid, high)."""
    def measure_at(points, probes=("outp",)):
        name = f"preset_{len(runs)}"
        runs.append(name)
        ngspice.run_settling(name, tuning.deck(corner, paths, points, step=step, stop=stop,
                                               probes=probes))
        found = {}
        for code, control, label in points:
            time, waves = ngspice.read_table(ngspice.folder() / f"{label}.txt", len(probes))
            found[(code, control)] = tuning.frequency(time, waves[0], corner["vdd"])[0]
            levels.update({probe: float(np.mean(wave[time > tuning.SETTLE]))
                           for probe, wave in zip(probes[1:], waves[1:])})
        return found

    # eight periods at the target after the oscillator's settling time, 50 steps a cycle
    stop = tuning.SETTLE + 8 / TARGET
    step = tuning.time_step(1.15 * TARGET)
    runs, levels, middle_of = [], {}, {}

    # the window from the bias, read beside the first probe of the search
    measure_at([(16, 0.325, "window")], ("outp", "vlow", "vmid", "vhigh"))
    window = tuple(round(levels[name], 5) for name in ("vlow", "vmid", "vhigh"))
    if not 0 < window[0] < window[1] < window[2] < corner["vdd"]:
        raise ngspice.SimulationError(f"window {window} V from the bias is not in order")
    bottom_v, middle_v, top_v = window

    def at_middle(code):
        if code not in middle_of or (code, middle_v) not in middle_of[code]:
            middle_of[code] = measure_at([(code, middle_v, f"search_{code}")])
        return middle_of[code][(code, middle_v)]

    # the highest code at or below the target at mid-window, then the nearer of it and the next
    low, high = 0, 31
    while low < high:
        code = (low + high + 1) // 2
        if at_middle(code) <= TARGET:
            low = code
        else:
            high = code - 1
    code = min((low, low + 1) if low < 31 else (low,),
               key=lambda candidate: abs(at_middle(candidate) - TARGET))

    ends = measure_at([(code, bottom_v, "end_low"), (code, top_v, "end_high")])
    bottom, top = ends[(code, bottom_v)], ends[(code, top_v)]
    if not bottom <= TARGET <= top:
        raise ngspice.SimulationError(
            f"code {code} spans {bottom / 1e9:.3f}-{top / 1e9:.3f} GHz, not {TARGET / 1e9:.1f}")
    gain = (top - bottom) / (top_v - bottom_v)
    control = bottom_v + (TARGET - bottom) / gain
    for _ in range(2):
        value = measure_at([(code, round(control, 4), f"trim_{len(runs)}")])[(code, round(control, 4))]
        control = min(max(control + (TARGET - value) / gain, bottom_v), top_v)
    return code, control, gain, window




def deck(corner, cells, code, vctrl, nz, reference, stop, name, step=TIME_STEP):
    """The whole loop from the filter preset (vctrl and C1's node nz), reference a source line
    driving node reference."""
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(5)}
    return BENCH.format(drivers=DRIVERS, cells=cells, load=ROOT / "benches/serializer_load.sp",
                        top=ROOT / "ip/tyrinjectclock.sp", vctrl=f"{vctrl:.5f}", nz=f"{nz:.5f}",
                        reference=reference, divider=DIVIDER_IC, step=step, stop=stop,
                        name=name, source_ohms=SOURCE_OHMS, ratio16=int(RATIO == 16), **bits)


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


def aligned(corner, cells, code, control, gain, window):
    """vctrl that gives the target in the whole loop, and the pre-run from it.

    The preset's oscillator runs with the tuning bench's loads; in the whole loop its outputs
    drive the real buffer, divider and retimers, so its frequency at the same vctrl differs. One
    pre-run measures it there and moves vctrl by the gain, a second aligns the start from the
    moved vctrl. Returns that vctrl, the first divided edges, the delay, and the frequency in the
    whole loop before and after the move.
    """
    _, _, before = align(corner, cells, code, control, "align_preset")
    moved = min(max(control + (TARGET - before) / gain, window[0]), window[-1])
    divided, delay, after = align(corner, cells, code, moved)
    return moved, divided, delay, before, after


def cycles(time, wave, vdd, last):
    """Per reference cycle: outp count, phase error at the detector, vctrl and C1's node nz at its
    start, and the injection's t_phi and D read from outp."""
    reference = crossings(time, wave["ref_edge"], vdd / 2)
    divided = crossings(time, wave["div_edge"], vdd / 2)
    outp = crossings(time, wave["outp"], vdd / 2)
    falls = crossings(time, wave["outp"], vdd / 2, rising=False)
    pulses = crossings(time, wave["inj"], vdd / 2)
    rows = []
    for index in range(len(reference) - 1):
        start, stop = reference[index], reference[index + 1]
        if stop > last:
            break
        count = int(np.sum((outp >= start) & (outp < stop)))
        nearest = divided[np.argmin(abs(divided - start))] if len(divided) else np.nan
        # the pulse of a cycle comes before its ref_edge, which takes the replica path
        try:
            tphi, delay = lock_point.injected_delays(outp, falls, pulses, start - PERIOD / 2,
                                                     stop - PERIOD / 2)
        except ValueError:
            tphi, delay = np.nan, np.nan
        rows.append({"start": start, "count": count, "error": nearest - start,
                     "vctrl": float(np.interp(start, time, wave["vctrl"])),
                     "nz": float(np.interp(start, time, wave["nz"])), "tphi": tphi,
                     "delay": delay})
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
    few rounds. Returns the settled point, that preset and what is left of the C1 error after the
    pull-in.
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
    return point, state, miss


def quiet(parameters):
    """The parameters with the pump's currents off, so that the filter holds its charge."""
    return dataclasses.replace(parameters, pump_up_inj_a=[0.0] * len(parameters.pump_v),
                               pump_dn_inj_a=[0.0] * len(parameters.pump_v))


def side_loop(parameters, point, code, shift):
    """The settled model SIDE_CYCLES after its filter was moved shift volts, once the fast modes of
    the filter and the injection have died out; returns that loop and its last cycle."""
    loop = copy.deepcopy(point["loop"])
    loop.parameters = parameters
    loop.state = tuple(float(value) + shift for value in loop.state)
    return loop, model_cycles(loop, code, SIDE_CYCLES)[-1]


def model_steps(parameters, start, code):
    """The model's detector errors over the step run's cycles from the loop start, the 20 ps step
    at STEP_SETTLE and the second step SECOND_AFTER cycles later; and the same with the pump's
    currents off from the second step on, which leaves the injection's share of the correction."""
    loop = copy.deepcopy(start)
    errors = [sample.error_s for sample in model_cycles(loop, code, STEP_SETTLE)]
    loop.step_reference(STEP)
    errors += [sample.error_s for sample in model_cycles(loop, code, SECOND_AFTER)]
    alone = copy.deepcopy(loop)
    alone.parameters = quiet(parameters)
    runs = []
    for run in (loop, alone):
        run.step_reference(SECOND_STEP)
        runs.append(np.array(errors + [sample.error_s for sample in
                                       model_cycles(run, code, SECOND_CYCLES)]))
    return runs


def at_vctrl(parameters, point, code, vctrl):
    """The model moved to settle at vctrl, by the band offset that gives its own settled frequency
    there, so that its fine gain and pump currents are those at vctrl; and its settled lock."""
    shift = parameters.tuning_current(point["vctrl_v"]) - parameters.tuning_current(vctrl)
    moved = dataclasses.replace(parameters, offset_lsb=parameters.offset_lsb + shift)
    moved_point = model.lock_point(moved, RATIO == 16, F_REF, band=code, start=point["loop"])
    if not moved_point["settled"]:
        raise ngspice.SimulationError(f"the model moved to {vctrl:.5f} V does not settle")
    return moved, moved_point


def slowest_pole(parameters, point, code):
    """The model's slowest pole in lock, the tracking loop's with injection on."""
    values = model.poles(parameters, RATIO == 16, F_REF, band=code, at=point["loop"])
    return float(np.max(np.abs(values)))


def mean_vctrl(parameters, state, duration):
    """Mean vctrl over duration from the filter state (vctrl, C1's node) with no pump current:
    C2 shares its charge with C1 through R."""
    r, c1, c2 = parameters.filter_r_ohm, parameters.filter_c1_f, parameters.filter_c2_f
    final = (c1 * state[1] + c2 * state[0]) / (c1 + c2)
    constant = r * c1 * c2 / (c1 + c2)
    return final + (state[0] - final) * constant / duration * (1 - np.exp(-duration / constant))


def corrections(errors, at):
    """Step response and first-cycle correction of a run's errors, each step's response against
    the run's own drift over the cycles before it."""
    first = lock_point.response(errors, STEP_SETTLE, STEP_SETTLE - SETTLE_FROM)
    second = lock_point.response(errors, at, SECOND_FIT)
    return (np.concatenate((first[:at - STEP_SETTLE], second)),
            lock_point.first_cycle_correction(errors, at, SECOND_FIT))


def step_error(transistors, modelled):
    """Largest difference of the two step responses over the cycles after the step, as a share
    of the step."""
    transistors, modelled = np.asarray(transistors), np.asarray(modelled)
    if transistors.shape != modelled.shape or not transistors.size:
        raise ValueError(f"step responses of {transistors.shape} and {modelled.shape} cycles")
    return float(np.max(np.abs(transistors - modelled)) / STEP)


def jitter(time, wave, vdd, window):
    """DJ and spur of clk_out over the whole reference cycles of window."""
    edges = crossings(time, wave["clk_out"], vdd / 2)
    edges = edges[(edges >= window[0]) & (edges < window[1])]
    return measure.dj_pp(edges, F_REF), measure.spur_dbc(edges, F_REF)


def edge_10_90(time, wave, vdd, after):
    """10 to 90% rise time of the first rising edge after a time."""
    low = crossings(time, wave, 0.1 * vdd)
    high = crossings(time, wave, 0.9 * vdd)
    low = low[low > after]
    if not len(low) or not len(high[high > low[0]]):
        raise ngspice.SimulationError("no whole rising edge of ref_in")
    return float(high[high > low[0]][0] - low[0])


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

    code, control, gain, window = preset(corner, paths)
    # the model's parameters come first, since the filter preset comes from the model's settled
    # state
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        started = pool.submit(aligned, corner, cells, code, control, gain, window)
        parameters = model_parameters(corner, code)
        loop_control, divided, delay, free_before, free_after = started.result()
    point, state, left = model_start(parameters, code)
    free = parameters.vctrl_for(code, TARGET)
    if free is None:
        raise ngspice.SimulationError(f"the model's fine range at code {code} misses the target")
    settled_state = [float(value) for value in point["loop"].state]

    # each run SIDE of t_phi from the model's lock point; the filter's proportional path takes up
    # most of an offset, so the offset is scaled from the model's answer to a probe
    model_gain = parameters.fine_gain(code, point["vctrl_v"])
    moved_by = side_loop(parameters, point, code, PROBE)[1].tphi_s - point["tphi_s"]
    if not abs(moved_by) > 0.1e-12:
        raise ngspice.SimulationError(f"a {PROBE * 1e3:g} mV filter offset moves the model's t_phi "
                                      f"by {moved_by * 1e12:.3f} ps")
    side = PROBE * SIDE / abs(moved_by)
    lock_side = side_loop(parameters, point, code, -side)[1]
    step_loop, step_side = side_loop(parameters, point, code, side)
    step_side_error = model_cycles(copy.deepcopy(step_loop), code, 1)[0].error_s

    # the model's filter states against its own free-running vctrl at the target, on the
    # transistors' free-running vctrl in the whole loop
    lock_filter = [loop_control + value - free - side for value in state]
    predicted = model_cycles(early_loop(parameters, [value - side for value in state]), code,
                             CYCLES)
    step_filter = [loop_control + float(value) - free for value in step_loop.state]
    first = divided[0] if divided[0] - EARLY - delay > 0.1e-9 else divided[1]

    def moved_first(state):
        """The first divided edge of a run preset at state, from the pre-run's at loop_control:
        until that edge the oscillator runs at the preset vctrl relaxing towards C1's node."""
        mean = mean_vctrl(parameters, state, first)
        return first * free_after / (free_after + gain * (mean - loop_control))

    # the lock run from the early start, and beside it the step run from the model's state on
    # its side of the settled lock
    start = moved_first(lock_filter) - EARLY - delay
    lock_body = deck(corner, cells, code, *lock_filter,
                     reference_line(reference_clock(start), vdd),
                     start + (CYCLES + 0.5) * PERIOD, "loop")
    step_start = moved_first(step_filter) - delay - step_side_error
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
              f"vctrl {row['vctrl']:.4f} nz {row['nz']:.5f} tphi_ps {row['tphi'] * 1e12:7.2f} "
              f"d_ps {row['delay'] * 1e12:6.2f} "
              f"model_error_ps {predicted[index].error_s * 1e12:8.2f}")
    plot(rows, predicted, corner["name"], where / "lock_transient.png")
    begin = settled(rows, gain)
    locked = int(begin is not None)

    step_time, step_wave = traces("step")
    stepping = cycles(step_time, step_wave, vdd, step_time[-1])
    if len(stepping) < step_count:
        raise ngspice.SimulationError(f"only {len(stepping)} reference cycles in the step run")
    stepping = stepping[:step_count]
    for index, row in enumerate(stepping[:first_at]):
        print(f"settle cycle {index:2d} count {row['count']:2d} "
              f"error_ps {row['error'] * 1e12:8.2f} vctrl {row['vctrl']:.4f} nz {row['nz']:.5f} "
              f"tphi_ps {row['tphi'] * 1e12:7.2f} d_ps {row['delay'] * 1e12:6.2f}")

    # the two runs' lock points: C1's drift over each run's settled cycles, t_phi and D there,
    # and jitter and spur over the same whole cycles
    lock_part = rows[-MEASURED - 1:]
    step_part = stepping[SETTLE_FROM:first_at]
    measured = {}
    for name, part, run_time, run_wave in (("lock", lock_part, time, wave),
                                           ("step", step_part, step_time, step_wave)):
        rate, level = lock_point.drift([row["nz"] for row in part])
        tphi = np.array([row["tphi"] for row in part[:-1]])
        delays = np.array([row["delay"] for row in part[:-1]])
        if not np.all(np.isfinite(tphi)) or not np.all(np.isfinite(delays)):
            raise ngspice.SimulationError(f"{name} run: a settled cycle without its pulse")
        dj, spur = jitter(run_time, run_wave, vdd, (part[0]["start"], part[-1]["start"]))
        measured[name] = {"rate": rate, "nz": level, "tphi": float(tphi.mean()),
                          "delay": float(delays.mean()), "dj": dj, "spur": spur,
                          "error": float(np.mean([row["error"] for row in part]))}
    lock_run, step_run = measured["lock"], measured["step"]
    nz_settled, pole = lock_point.settled_point((lock_run["nz"], lock_run["rate"]),
                                                (step_run["nz"], step_run["rate"]))

    def projected(key):
        return lock_point.at_point((lock_run["nz"], lock_run[key]),
                                   (step_run["nz"], step_run[key]), nz_settled)

    tphi_settled, error_settled = projected("tphi"), projected("error")
    dj_projected = projected("dj")
    amplitude = lock_point.at_point((lock_run["nz"], 10 ** (lock_run["spur"] / 20)),
                                    (step_run["nz"], 10 ** (step_run["spur"] / 20)), nz_settled)
    spur_projected = 20 * np.log10(max(amplitude, 1e-12))
    loop_slope = lock_point.slope((step_run["tphi"], lock_run["tphi"]),
                                  (step_run["delay"], lock_run["delay"]))
    half = 1 / (2 * point["frequency_hz"])
    model_slope = lock_point.slope(
        (step_run["tphi"], lock_run["tphi"]),
        tuple(parameters.injection_delay(value, half)
              for value in (step_run["tphi"], lock_run["tphi"])))

    # the model's step run moved to the transistors' settled vctrl, from the step run's side
    moved, moved_point = at_vctrl(parameters, point, code, nz_settled)
    modelled, injected = model_steps(moved, side_loop(moved, moved_point, code, side)[0], code)
    transistor_errors = np.array([row["error"] for row in stepping])
    response, correction = corrections(transistor_errors, second_at)
    model_response, modelled_correction = corrections(modelled, second_at)
    _, injection_alone = corrections(injected, second_at)
    own = model_steps(parameters, step_loop, code)[0]
    _, own_correction = corrections(own, second_at)
    for mark in range(step_count - first_at):
        row = stepping[first_at + mark]
        print(f"step cycle {mark:2d} count {row['count']:2d} error_ps {row['error'] * 1e12:8.2f} "
              f"tphi_ps {row['tphi'] * 1e12:7.2f} response_ps {response[mark] * 1e12:7.2f} "
              f"model_ps {model_response[mark] * 1e12:7.2f}")
    table = ["cycle,step_ps,error_ps,model_ps"] + [
        f"{index},{(STEP + (SECOND_STEP if index >= SECOND_AFTER else 0)) * 1e12:g},"
        f"{value * 1e12:.3f},{other * 1e12:.3f}"
        for index, (value, other) in enumerate(zip(response, model_response))]
    (where / "step_response.csv").write_text("\n".join(table) + "\n")

    # power over the lock run's measured cycles
    keep = (time >= lock_part[0]["start"]) & (time <= lock_part[-1]["start"])
    power = -vdd * np.trapezoid(wave["supply"][keep], time[keep]) / (time[keep][-1] - time[keep][0])
    ok = wave["phase_ok"][keep]
    tphi = np.array([row["tphi"] for row in rows])
    lock_cpu, step_cpu = ngspice.CPU_SECONDS["loop"], ngspice.CPU_SECONDS["step"]
    simulated = CYCLES + 0.5 + step_count + 0.5
    model_pole = slowest_pole(parameters, point, code)
    moved_pole = slowest_pole(moved, moved_point, code)

    print(f"run: loop at {corner['name']}, whole transistor loop, N = {RATIO} at "
          f"{F_REF / 1e6:g} MHz ({TARGET / 1e9:g} GHz), {len(rows)} reference cycles from code "
          f"{code} (the band search's rule on the oscillator alone) with the filter preset "
          f"{side * 1e3:.3f} mV below the model's settled state for the same start, reference "
          f"{EARLY * 1e12:g} ps early, {100 * DUTY:g}% duty, {EDGE * 1e12:g} ps edges at ref_in "
          f"through {SOURCE_OHMS} ohm; jitter, spur and power over the {MEASURED} cycles before "
          f"the last; {TIME_STEP * 1e12:g} ps time-step limit")
    print(f"run: step at {corner['name']}, a second whole transistor run from the filter "
          f"state of the model {SIDE_CYCLES} cycles after its settled filter moved "
          f"{side * 1e3:.3f} mV up, reference {STEP * 1e12:g} ps later from cycle {first_at} and "
          f"{SECOND_STEP * 1e12:g} ps more from cycle {second_at}; its drift is read over cycles "
          f"{SETTLE_FROM} to {first_at - 1}")
    print(f"run: settled point at {corner['name']}, from the drift of C1's node over the lock "
          f"run's last {MEASURED} cycles and the step run's cycles {SETTLE_FROM} to "
          f"{first_at - 1}, interpolated to zero drift; t_phi, DJ and spur taken on the line "
          f"between the two runs; dj_pp_ps and spur_dbc are the worse of the lock run's and the "
          f"settled point's")
    print(f"run: model at {corner['name']}, parameters of this bench "
          f"({', '.join(parameters.measured)}) at code {code}; its step run moved to the "
          f"transistors' settled vctrl and started from the step run's side of it, each response "
          f"against its run's own drift over the cycles before its step; step_error_pct is the largest "
          f"difference over the {STEP_CYCLES} cycles after the first step as a share of the "
          f"step, first_cycle_correction is 1 - e1/e0 at the second step")
    print(f"preset_code = {code}")
    print(f"preset_vctrl = {control:.4f}")
    print(f"window_low_v = {window[0]:.4f}")
    print(f"window_mid_v = {window[1]:.4f}")
    print(f"window_high_v = {window[2]:.4f}")
    print(f"loop_free_ghz = {free_before / 1e9:.5f}")
    print(f"loop_vctrl = {loop_control:.5f}")
    print(f"loop_free_moved_ghz = {free_after / 1e9:.5f}")
    print(f"preset_side_mv = {side * 1e3:.4f}")
    print(f"preset_filter_vctrl = {lock_filter[0]:.5f}")
    print(f"preset_filter_nz = {lock_filter[1]:.5f}")
    print(f"step_filter_vctrl = {step_filter[0]:.5f}")
    print(f"step_filter_nz = {step_filter[1]:.5f}")
    print(f"lock_first_edge_shift_ps = {(moved_first(lock_filter) - first) * 1e12:.2f}")
    print(f"step_first_edge_shift_ps = {(moved_first(step_filter) - first) * 1e12:.2f}")
    print(f"model_settled_shift_mv = {(settled_state[1] - free) * 1e3:.3f}")
    print(f"model_pull_in_charge_mv = {(settled_state[1] - state[1]) * 1e3:.3f}")
    print(f"model_preset_miss_mv = {left * 1e3:.4f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"model_fine_gain_ghz_per_v = {model_gain / 1e9:.4f}")
    print(f"model_fine_gain_at_loop_vctrl_ghz_per_v = "
          f"{parameters.fine_gain(code, nz_settled) / 1e9:.4f}")
    print(f"replica_delay_ps = {delay * 1e12:.2f}")
    print(f"reference_duty_pct = {100 * DUTY:g}")
    print(f"reference_edge_ps = {EDGE * 1e12:g}")
    print(f"ref_in_edge_ps = {edge_10_90(time, wave['ref_in'], vdd, start) * 1e12:.2f}")
    print(f"start_error_ps = {rows[0]['error'] * 1e12:.2f}")
    print(f"locked = {locked}")
    print(f"settle_cycles = {begin if locked else len(rows)}")
    print(f"lock_run_dj_pp_ps = {lock_run['dj'] * 1e12:.3f}")
    print(f"step_run_dj_pp_ps = {step_run['dj'] * 1e12:.3f}")
    print(f"settled_dj_pp_ps = {dj_projected * 1e12:.3f}")
    print(f"dj_pp_ps = {max(lock_run['dj'], dj_projected) * 1e12:.3f}")
    print(f"lock_run_spur_dbc = {lock_run['spur']:.2f}")
    print(f"step_run_spur_dbc = {step_run['spur']:.2f}")
    print(f"settled_spur_dbc = {spur_projected:.2f}")
    print(f"spur_dbc = {max(lock_run['spur'], spur_projected):.2f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"lock_run_nz_v = {lock_run['nz']:.5f}")
    print(f"step_run_nz_v = {step_run['nz']:.5f}")
    print(f"lock_run_drift_uv_per_cycle = {lock_run['rate'] * 1e6:.3f}")
    print(f"step_run_drift_uv_per_cycle = {step_run['rate'] * 1e6:.3f}")
    print(f"settled_nz_v = {nz_settled:.5f}")
    print(f"loop_pole = {pole:.4f}")
    print(f"loop_tau_cycles = {1 / (1 - pole):.1f}")
    print(f"model_pole = {model_pole:.4f}")
    print(f"model_tau_cycles = {1 / (1 - model_pole):.1f}")
    print(f"model_pole_at_loop_vctrl = {moved_pole:.4f}")
    print(f"model_vctrl_v = {point['vctrl_v']:.5f}")
    print(f"lock_run_tphi_ps = {lock_run['tphi'] * 1e12:.2f}")
    print(f"step_run_tphi_ps = {step_run['tphi'] * 1e12:.2f}")
    print(f"model_lock_side_tphi_ps = {lock_side.tphi_s * 1e12:.2f}")
    print(f"model_step_side_tphi_ps = {step_side.tphi_s * 1e12:.2f}")
    print(f"lock_run_d_ps = {lock_run['delay'] * 1e12:.3f}")
    print(f"step_run_d_ps = {step_run['delay'] * 1e12:.3f}")
    print(f"tphi_ps = {tphi_settled * 1e12:.2f}")
    print(f"model_tphi_ps = {point['tphi_s'] * 1e12:.2f}")
    print(f"lock_point_diff_ps = {abs(tphi_settled - point['tphi_s']) * 1e12:.2f}")
    print(f"injection_slope = {loop_slope:.4f}")
    print(f"model_injection_slope = {model_slope:.4f}")
    print(f"injection_slope_ratio = {loop_slope / model_slope:.4f}")
    print(f"tphi_min_ps = {np.nanmin(tphi) * 1e12:.2f}")
    foot = blocks.foot(parameters.injection_tphi_s, parameters.injection_delay_s,
                       lock=point["tphi_s"])
    print(f"foot_ps = {foot * 1e12:.2f}")
    print(f"foot_distance_ps = {(tphi_settled - foot) * 1e12:.2f}")
    print(f"phase_error_ps = {error_settled * 1e12:.2f}")
    print(f"lock_run_phase_error_ps = {lock_run['error'] * 1e12:.2f}")
    print(f"model_phase_error_ps = {point['error_s'] * 1e12:.2f}")
    print(f"vctrl_final = {rows[-1]['vctrl']:.4f}")
    print(f"vctrl_drift_mv = {(rows[-1]['vctrl'] - rows[-MEASURED]['vctrl']) * 1e3:.4f}")
    print(f"drift_ps_per_cycle = {drift_ps(rows, gain) * 1e12:.4f}")
    print(f"phase_ok_high_pct = {100 * np.mean(ok > vdd / 2):.1f}")
    print(f"step_start_error_ps = {stepping[0]['error'] * 1e12:.2f}")
    print(f"model_step_side_error_ps = {step_side_error * 1e12:.2f}")
    print(f"step_error_pct = "
          f"{100 * step_error(response[:STEP_CYCLES], model_response[:STEP_CYCLES]):.2f}")
    print(f"second_step_ps = {SECOND_STEP * 1e12:g}")
    print(f"pulse_width_ps = {parameters.pulse_width_s * 1e12:.2f}")
    print(f"first_cycle_correction = {correction:.4f}")
    print(f"model_first_cycle_correction = {modelled_correction:.4f}")
    print(f"model_first_cycle_correction_own_vctrl = {own_correction:.4f}")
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
