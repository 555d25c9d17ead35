"""Block measurements behind the sampled model, each a short ngspice run in the run folder."""

import dataclasses
import os
import pathlib
import re

import numpy as np
from scipy import optimize

from tyrinjectclock import mismatch, model, ngspice, tuning
from tyrinjectclock.sources import Edges

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = ("BUFx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "INVx4_ASAP7_75t_R")
# 10 to 90% times of the linear ramps that the single edges replace: 40 ps and 20 ps ramps
# from rail to rail, and the 3 ps edges of the detector deck
SLOW_EDGE = 32e-12
EDGE = 16e-12
FAST_EDGE = 2.4e-12
PARTS = ("tuning", "injection", "detector", "pump", "window", "bias", "filter")
TARGET = 4.0e9
CODES = (0, 8, 16, 31)
FINE = (0.15, 0.2625, 0.3875, 0.50)
# time-step limit of the decks that carry the injection pulse, about 9 ps wide at ff: with no
# source breakpoint to shorten the step at the reference edge, a 2 ps limit narrows the pulse
# (note Model decks: sources without breakpoints)
STEP = 1e-12
PERIODS = 4
FASTEST = 1.6

# t_phi points of the injection sweep: the foot, fine steps around the lock point, then the ramp
FOOT = (-60, -30, -20)
LOCK = (-16, -12, -9, -6, -3, 0, 3, 6)
RAMP = (15, 40, 70, 95)
SKEWS = (-38, -28, -18, 18, 28, 38)


def run_length(sized, periods, target):
    """A run length sized for TARGET, or periods of the oscillator at a slower target where
    that is longer."""
    return sized if target >= TARGET else max(sized, periods / target)


def corner_temperature(corner, temp):
    return corner["temp"] if temp is None else temp


# oscillator tuning
def tune(corner, paths, codes=CODES, fine_code=None, temp=None, name="tune", fine=FINE,
         target=TARGET):
    """Free-running frequency at the window points of codes, and at more vctrl points of one code.

    Returns {(code, vctrl): hz}. fine_code None picks the code nearest the target at mid-window.
    """
    vdd = corner["vdd"]
    where = ngspice.folder()
    table = {}

    def run(code, controls):
        label = f"{name}_{code}_{len(table)}"
        points = [(code, control, f"{label}_{index}") for index, control in enumerate(controls)]
        # four periods of the first-cut band at its bottom, which leaves at least three at the
        # slow corner, and 50 steps a cycle at its top at the fast corner and -40 C
        slowest = 0.8 * model.typical().frequency(code, tuning.CONTROLS[0])
        fastest = FASTEST * model.typical().frequency(code, tuning.CONTROLS[-1])
        stop = tuning.SETTLE + PERIODS / slowest
        tuning.run_preset(label, lambda high, low: tuning.deck(
            corner, paths, points, step=tuning.time_step(fastest), stop=stop,
            initial={"lat_a": high * vdd, "lat_b": low * vdd}), temp)
        for code_, control, point in points:
            time, (wave,) = ngspice.read_table(where / f"{point}.txt", 1)
            value, _ = tuning.frequency(time, wave, vdd)
            if value <= 0:
                raise ngspice.SimulationError(f"{name}: no oscillation at code {code_}, "
                                              f"vctrl {control}")
            table[(code_, control)] = value

    for code in codes:
        run(code, tuning.CONTROLS)
    if fine_code is None:
        law = fit_tuning(table)
        fine_code = model.search_band(law, True, target / 16)
    if fine:
        run(fine_code, fine)
    return table, fine_code


def fit_tuning(table, base=None):
    """Fit f = 1 / (2 (a / I + t_d)), I = I_0 + code + I_v(vctrl), I_v(0.20 V) = 0, in LSB units.

    Returns Parameters (base, by default the typical ones, with the tuning fields replaced).
    """
    base = base or model.typical()
    if len(table) < 5:
        raise ngspice.SimulationError("too few tuning points to fit the oscillator law")
    controls = sorted({control for _, control in table})
    low = tuning.CONTROLS[0]
    if low not in controls:
        raise ngspice.SimulationError("no tuning point at the bottom of the window")
    free = [control for control in controls if control != low]
    keys = list(table)
    measured = np.array([table[key] for key in keys])

    def currents(values):
        return {low: 0.0, **dict(zip(free, values[3:]))}

    def predicted(values):
        charge, delay, offset = values[:3]
        shift = currents(values)
        return np.array([1 / (2 * (charge * 1e-9 / (offset + code + shift[control])
                                   + delay * 1e-12)) for code, control in keys])

    def residual(values):
        return predicted(values) / measured - 1

    start = [1.7, 40.0, 9.0] + [1.25 * (control - low) / 0.125 for control in free]
    lower = [0.01, -50.0, 0.05] + [-20.0] * len(free)
    upper = [100.0, 200.0, 200.0] + [40.0] * len(free)
    fit = optimize.least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
    if not fit.success:
        raise ngspice.SimulationError(f"oscillator law fit failed: {fit.message}")
    shift = currents(fit.x)
    return dataclasses.replace(
        base, charge_time_s=float(fit.x[0] * 1e-9), latch_delay_s=float(fit.x[1] * 1e-12),
        offset_lsb=float(fit.x[2]), tuning_v=[float(v) for v in controls],
        tuning_lsb=[float(shift[v]) for v in controls],
        tuning_residual_pct=float(100 * np.max(np.abs(residual(fit.x)))))


# the injection bench's deck: kit inverters on outp and outn, pulse_gen straight from ref_buffer
PULSE = """
.param tref=10n

* one reference edge 20 ps after tref, through a bench buffer, the reference buffer and pulse_gen
{reference}
xref_drive ref_src ref_in vdd 0 bench_buffer
xref_buffer ref_in ref refb vdd 0 ref_buffer
xpulse ref vdd inj vdd 0 pulse_gen
cinj inj 0 {{1f*cscale}}
"""


def crossings(time, wave, level, rising=True):
    if rising:
        hit = (wave[:-1] < level) & (wave[1:] >= level)
    else:
        hit = (wave[:-1] > level) & (wave[1:] <= level)
    index = np.where(hit)[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (
        wave[index + 1] - wave[index])


def pulse_deck(paths, vdd, points, stop):
    reference = Edges((20e-12,), SLOW_EDGE, after="tref").source("ref", "ref_src", vdd)
    lines = [tuning.CIRCUIT.format(kit=paths["kit"], bypass=paths["bypass"], core="ico",
                                   enable="{vdd}", inj="inj"), PULSE.format(reference=reference)]
    lines.append(f".ic v(xico.lat_a)={0.9 * vdd:.4f} v(xico.lat_b)={0.1 * vdd:.4f}")
    lines.append(f".tran {STEP:g} {stop:g} 0 {STEP:g}")
    lines.append(".control")
    lines.append("option method=trap")
    for code, control, tref, name in points:
        for bit in range(5):
            lines.append(f"alterparam bit{bit}={(code >> bit) & 1}")
        lines.append(f"alterparam control={control:.5f}")
        lines.append(f"alterparam tref={tref:.6g}")
        lines.append("reset")
        lines.append("run")
        lines.append(f"wrdata {name}.txt v(outp) v(inj)")
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def pulse_runs(name, paths, vdd, points, stop, temp):
    ngspice.run_settling(name, pulse_deck(paths, vdd, points, stop), temp=temp)
    where = ngspice.folder()
    return {label: ngspice.read_table(where / f"{label}.txt", 2) for *_, label in points}


# the oscillator with the whole loop's loads, the divided path's retimer and edge latch, and both
# reference paths from one reference edge
LOOP = """
.include {drivers}
.include {kit}
.include {load}
.param bit0={bit0} bit1={bit1} bit2={bit2} bit3={bit3} bit4={bit4}
.option gminsteps=0
vsupply vdd 0 {{vdd}}
venable enable_in 0 {{vdd}}
xenable enable_in bias_en vdd 0 bench_buffer
vcode0 b0 0 {{bit0*vdd}}
vcode1 b1 0 {{bit1*vdd}}
vcode2 b2 0 {{bit2*vdd}}
vcode3 b3 0 {{bit3*vdd}}
vcode4 b4 0 {{bit4*vdd}}
vcontrol vctrl 0 {control}
xbias bias_en nbias icp vlow vmid vhigh vdd 0 bias
xdac itune b0 b1 b2 b3 b4 nbias vdd 0 band_dac
xvtoi vctrl itune nbias vdd 0 vtoi
Ncp_load icp icp vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n
xico itune inj bias_en outp outn vdd 0 ico
xout_buffer outp clk_out vdd 0 out_buffer
xout_dummy outn outn_load vdd 0 out_buffer
xserializer clk_out vdd 0 serializer_load_lite

{reference}
xreference reference ref_in vdd 0 bench_buffer
xref_buffer ref_in ref refb vdd 0 ref_buffer
xinj_latch ref refb inj_ref vdd 0 edge_latch
xpulse_inj inj_ref vdd inj vdd 0 pulse_gen
xpulse_replica inj_ref vdd replica_pulse vdd 0 pulse_gen
xreplica_outp replica_pulse refb replica_outp vdd 0 pulse_latch
xreplica_load replica_pulse replica_outp vdd 0 replica_load
xreplica_retimer replica_outp vdd refb replica_retimed vdd 0 retimer
xref_latch replica_retimed refb ref_edge vdd 0 edge_latch

{divided}
xdivided divided_src divout vdd 0 bench_buffer
xdivider outp vdd divider_out div4 vdd 0 divider
xretimer outp divout 0 div_retimed vdd 0 retimer
xdiv_latch div_retimed refb div_edge vdd 0 edge_latch
xpfd ref_edge div_edge up upb dn dnb phase_ok vdd 0 pfd

Cw_ref ref 0 {{cwire}}
Cw_refb refb 0 {{cwire}}
Cw_inj_ref inj_ref 0 {{cwire}}
Cw_inj inj 0 {{cwire}}
Cw_outp outp 0 {{cwire}}
Cw_outn outn 0 {{cwire}}
Cw_replica_pulse replica_pulse 0 {{cwire}}
Cw_replica_outp replica_outp 0 {{cwire}}
Cw_replica_retimed replica_retimed 0 {{cwire}}
Cw_ref_edge ref_edge 0 {{cwire}}
Cw_div_retimed div_retimed 0 {{cwire}}
Cw_div_edge div_edge 0 {{cwire}}
.ic v(xico.lat_a)={{{high}*vdd}} v(xico.lat_b)={{{low}*vdd}} v(xinj_latch.qb)={{vdd}}
+ v(xref_latch.qb)={{vdd}} v(xdiv_latch.qb)={{vdd}} v(xreplica_outp.qb)={{vdd}}
.tran 1p {stop:g} 0 1p
.control
option method=trap
{runs}
.endc
"""


# the reference and divided sources start their 20 ps ramps here
ZERO_EDGES = (0.35e-9, 0.40e-9)


def loop_deck(corner, paths, code, control, high, low, reference, divided, stop, runs):
    """The loop-load deck with the latch preset high and low as fractions of vdd, the reference
    and divided-data source lines, and the control lines of its runs."""
    bits = {f"bit{bit}": (code >> bit) & 1 for bit in range(5)}
    return LOOP.format(
        drivers=tuning.DRIVERS, kit=paths["kit"], load=ROOT / "benches/serializer_load.sp",
        control=f"{control:.5f}", reference=reference, divided=divided, high=high, low=low,
        stop=stop, runs=runs, **bits)


def zero_deck(corner, paths, code, control, high, low, target=TARGET):
    """The detector-zero deck with the latch preset high and low as fractions of vdd."""
    vdd = corner["vdd"]
    edge, data = ZERO_EDGES
    reference = Edges((edge + 10e-12,), EDGE).source("reference", "reference", vdd)
    divided = Edges((data + 10e-12,), EDGE).source("divided", "divided_src", vdd)
    runs = "run\nwrdata zero.txt v(outp) v(inj) v(ref_edge) v(div_edge) v(div_retimed)"
    return loop_deck(corner, paths, code, control, high, low, reference, divided,
                     run_length(0.8e-9, 3.2, target), runs)


def injection_deck(corner, paths, code, control, high, low, points, stop):
    """The loop-load deck with its reference edge 20 ps after tref and the divided path's data held
    low, one run a (tref, table name) point."""
    reference = "\n".join([".param tref=10n", Edges((20e-12,), EDGE, after="tref").source(
        "reference", "reference", corner["vdd"])])
    runs = []
    for tref, name in points:
        runs += [f"alterparam tref={tref:.6g}", "reset", "run",
                 f"wrdata {name}.txt v(outp) v(inj)", "destroy all"]
    # KLU takes a fifth off the sweep's time, with D within 0.006 ps at tt
    return loop_deck(corner, paths, code, control, high, low, reference,
                     "vdivided divided_src 0 0\n" + KLU, stop, "\n".join(runs))


def injection_runs(name, corner, paths, code, control, points, stop, temp):
    tuning.run_preset(name, lambda high, low: injection_deck(
        corner, paths, code, control, high, low, points, stop), temp)
    where = ngspice.folder()
    return {label: ngspice.read_table(where / f"{label}.txt", 2) for _, label in points}


def injection(corner, paths, code, control, temp=None, target=TARGET):
    """D(t_phi) from well before the ramp start to the end of ramp_a, with the inj bench's
    definitions: t_phi is the inj 50% rise minus the outp 50% rise that starts ramp_a, D the delay
    of the next outp 50% fall against the run without a pulse.

    The runs take the detector zero's deck, so the oscillator carries the whole loop's loads and
    the pulse comes through the loop's own pulse path, edge latch and replica included.
    """
    vdd = corner["vdd"]
    # the pulsed runs repeat the free run up to their pulse, so its start-up cancels in D and
    # the pulse can come early
    settle, probe, never = 0.2e-9, 0.05e-9, 1.0
    stop = settle + run_length(0.6e-9, 4, target)
    tables = injection_runs("inj_free", corner, paths, code, control,
                            [(probe, "inj_probe"), (never, "inj_free")], stop, temp)
    ptime, (_, pinj) = tables["inj_probe"]
    first = crossings(ptime, pinj, vdd / 2)
    if not len(first):
        raise ngspice.SimulationError("injection: no probe pulse")
    latency = first[0] - probe
    time, (outp, _) = tables["inj_free"]
    starts = crossings(time, outp, vdd / 2, True)
    starts = starts[starts > settle]
    ends = crossings(time, outp, vdd / 2, False)
    if len(starts) < 3:
        raise ngspice.SimulationError("injection: the oscillator does not run")
    start = starts[0]
    end_free = ends[ends > start][0]
    period = starts[2] - starts[1]
    ramp = end_free - start
    phases = [p * 1e-12 for p in FOOT + LOCK + RAMP] + [ramp - 12e-12, ramp + 4e-12]
    phases = sorted(p for p in phases if p < ramp + 5e-12)
    points = [(start + phase - latency, f"inj_{index}") for index, phase in enumerate(phases)]
    tables = injection_runs("inj_sweep", corner, paths, code, control, points,
                            end_free + 0.06e-9, temp)
    rows, widths = [], []
    for *_, label in points:
        time, (outp, inj) = tables[label]
        rise = crossings(time, inj, vdd / 2, True)
        fall = crossings(time, inj, vdd / 2, False)
        if not len(rise) or not len(fall[fall > rise[0]]):
            raise ngspice.SimulationError(f"injection: no whole pulse in {label}")
        widths.append(fall[fall > rise[0]][0] - rise[0])
        edges = crossings(time, outp, vdd / 2, True)
        edge = edges[np.argmin(abs(edges - start))]
        # a deck that needed another latch preset than the free run starts at another phase
        if abs(edge - start) > 1e-12:
            raise ngspice.SimulationError(f"injection: ramp_a starts {(edge - start) * 1e12:.2f} "
                                          f"ps away from the free run in {label}")
        after = crossings(time, outp, vdd / 2, False)
        after = after[after > edge]
        if not len(after):
            raise ngspice.SimulationError(f"injection: ramp_a does not end in {label}")
        rows.append((rise[0] - edge, after[0] - end_free))
    rows.sort()
    tphi = np.array([row[0] for row in rows])
    delay = np.array([row[1] for row in rows])
    keep = np.concatenate(([True], np.diff(tphi) > 0.05e-12))
    return {"tphi_s": tphi[keep], "delay_s": delay[keep], "period_s": float(period),
            "ramp_s": float(ramp), "pulse_width_s": float(np.median(widths)),
            "frequency_hz": float(1 / period)}


def foot(tphi, delay, tolerance=0.5e-12, lock=None):
    """The last t_phi, before the delay first leaves it, at which D is within tolerance of its
    early value; with a lock point, no earlier than the bottom of the rise of D that holds it.

    On the loop's own loads D has a bump and a trough ahead of its rise, and a lock point in the
    trough gets no correction from the injection, so the foot is the lowest sample reached by
    walking down from the lock point while D falls.
    """
    tphi, delay = np.asarray(tphi), np.asarray(delay)
    if len(tphi) < 2:
        raise ValueError("foot: too few points")
    away = np.abs(delay - delay[0]) > tolerance
    if not away.any():
        raise ValueError("foot: D never leaves its early value")
    first = int(np.argmax(away))
    early = float(tphi[first - 1]) if first > 0 else float(tphi[0])
    if lock is None:
        return early
    below = np.flatnonzero(tphi <= lock)
    if not len(below):
        raise ValueError(f"foot: no sample at or below the lock point {lock:.3e} s")
    index = int(below[-1])
    while index > 0 and delay[index - 1] < delay[index]:
        index -= 1
    return max(early, float(tphi[index]))


def detector_zero(corner, paths, code, control, temp=None, target=TARGET):
    """t_phi at which the detector sees zero error: inj minus ref_edge, plus the divided path's
    delay from the outp edge that its retimer takes to div_edge.

    The retimer's data comes from a bench source a little before an outp edge in place of the
    divider's output, whose edge would otherwise take up to 16 oscillator periods to come; the
    divider still loads outp.
    """
    vdd = corner["vdd"]
    edge, data = ZERO_EDGES
    tuning.run_preset("zero", lambda high, low: zero_deck(corner, paths, code, control, high, low,
                                                          target), temp)
    time, (outp, inj, ref_edge, div_edge, retimed) = ngspice.read_table(
        ngspice.folder() / "zero.txt", 5)
    pulse = crossings(time, inj, vdd / 2)
    replica = crossings(time, ref_edge, vdd / 2)
    divided = crossings(time, div_edge, vdd / 2)
    retimed_at = crossings(time, retimed, vdd / 2)
    edges = crossings(time, outp, vdd / 2)
    pulse, replica, divided = pulse[pulse > edge], replica[replica > edge], divided[divided > data]
    if not len(pulse) or not len(replica) or not len(divided):
        raise ngspice.SimulationError("detector zero: no pulse, ref_edge or div_edge")
    retimed_at = retimed_at[(retimed_at > data) & (retimed_at < divided[0])]
    if not len(retimed_at):
        raise ngspice.SimulationError("detector zero: no retimed edge before div_edge")
    source = edges[(edges > data) & (edges < retimed_at[0])]
    if not len(source):
        raise ngspice.SimulationError("detector zero: no outp edge before the retimed edge")
    path = divided[0] - source[-1]
    return {"zero_tphi_s": float(pulse[0] - replica[0] + path), "divided_path_s": float(path),
            "replica_s": float(replica[0] - edge - 10e-12), "pulse_s": float(pulse[0] - edge)}


# detector window and reset pulse
DETECTOR = """
.include {drivers}
.param skew=0
vsupply vdd 0 {{vdd}}
{bias}
{reference}
xclr refsrc clr vdd 0 bench_inverter
* 20 ps set pulses: at 9 ps the reference latch no longer set at ss with doubled wire loads
{set_ref}
xps pulsesrc set_ref vdd 0 bench_inverter
{set_div}
xds divsrc set_div vdd 0 bench_inverter
xlref set_ref clr ref_edge vdd 0 edge_latch
xldiv set_div clr div_edge vdd 0 edge_latch
xpfd ref_edge div_edge up upb dn dnb phase_ok vdd 0 pfd
xcp up upb dn dnb {inj} 0 0 0 icp vlow vmid vhigh vctrl vdd 0 charge_pump
{load}
xokl phase_ok phase_ok_load vdd 0 bench_inverter
.ic {initial}v(xlref.qb)={{vdd}} v(xldiv.qb)={{vdd}} v(xpfd.u_qb)={{vdd}}
+ v(xpfd.d_qb)={{vdd}}
.tran {step:g} {stop:g} 0 {step:g}
.control
option method=trap
{runs}
.endc
"""
# middle crossings of the detector deck's edges, as the 3 ps ramps of its pulse sources had them:
# the reference high from 0 to 0.5 ns, the set pulses low for 23 ps from 0.2 ns
DETECTOR_REFERENCE = (1.5e-12, 0.5015e-9)
DETECTOR_SET = (0.2e-9, 0.223e-9)
DETECTOR_BIAS = """vlow vlow 0 0.2
vmid vmid 0 0.325
vhigh vhigh 0 0.45
iicp icp 0 10u"""


def skew_deck(corner, skews, probes, name, **settings):
    """The detector deck, one run a divided-edge skew, each run's probes written to name_index."""
    vdd = corner["vdd"]
    runs = []
    for index, skew in enumerate(skews):
        runs += [f"alterparam skew={skew * 1e-12:g}", "reset", "run",
                 f"wrdata {name}_{index}.txt {probes}", "destroy all"]
    return DETECTOR.format(
        drivers=tuning.DRIVERS, runs="\n".join(runs), **settings,
        reference=Edges(DETECTOR_REFERENCE, FAST_EDGE).source("ref", "refsrc", vdd),
        set_ref=Edges(DETECTOR_SET, FAST_EDGE, high=True).source("ps", "pulsesrc", vdd),
        set_div=Edges(DETECTOR_SET, FAST_EDGE, high=True, after="skew").source(
            "ds", "divsrc", vdd))


def detector_deck(corner, skews=SKEWS):
    return skew_deck(corner, skews, "v(upb) v(dn) v(phase_ok)", "det", bias=DETECTOR_BIAS, inj=0,
                     load="xlf vctrl 0 loop_filter", initial="v(vctrl)=0.325 v(xlf.nz)=0.325 ",
                     step=2e-12, stop=0.7e-9)


def detector(corner, paths, skews=SKEWS, temp=None):
    """phase_ok at divided-edge skews (ps, positive late) and the reset pulse at zero skew."""
    vdd = corner["vdd"]
    ngspice.run_settling("detector", detector_deck(corner, skews), temp=temp)
    where = ngspice.folder()
    result = {"phase_ok": {}}
    resets = []
    for index, skew in enumerate(skews):
        time, (upb, dn, ok) = ngspice.read_table(where / f"det_{index}.txt", 3)
        # the reset pulse is the width of the output that the second edge starts
        if skew > 0:
            on, off = crossings(time, dn, vdd / 2, True), crossings(time, dn, vdd / 2, False)
        else:
            on, off = crossings(time, upb, vdd / 2, False), crossings(time, upb, vdd / 2, True)
        off = off[off > on[0]] if len(on) else off
        if not len(on) or not len(off):
            raise ngspice.SimulationError(f"detector: no whole pump pulse at {skew} ps")
        if abs(skew) == min(abs(value) for value in skews):
            resets.append(off[0] - on[0])
        late = time > 0.64e-9
        result["phase_ok"][skew] = bool(np.mean(ok[late]) > vdd / 2)
    result["reset_pulse_s"] = float(np.mean(resets))
    early = [-skew for skew, ok in result["phase_ok"].items() if skew < 0 and ok]
    blocked_early = [-skew for skew, ok in result["phase_ok"].items() if skew < 0 and not ok]
    late = [skew for skew, ok in result["phase_ok"].items() if skew > 0 and ok]
    blocked_late = [skew for skew, ok in result["phase_ok"].items() if skew > 0 and not ok]
    result["early_s"] = window_edge(early, blocked_early) * 1e-12
    result["late_s"] = window_edge(late, blocked_late) * 1e-12
    return result


# charge balance: the detector and the pump with injection on, vctrl held, the pump's reference
# from the bias; one run a divided-edge skew
BALANCE_BIAS = """venable enable_in 0 {vdd}
vinj inj_en 0 {vdd}
xenable enable_in bias_en vdd 0 bench_buffer
xbias bias_en nbias icp vlow vmid vhigh vdd 0 bias
Cw_icp icp 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_ref_edge ref_edge 0 {cwire}
Cw_div_edge div_edge 0 {cwire}"""
BALANCE_SKEWS = (0.0, 1.0, 2.0)
BALANCE_STEP = 0.4e-12
BALANCE_STOP = 0.46e-9
# the pump is quiet before the set pulses and again by the stop
BALANCE_QUIET = (0.15e-9, 0.19e-9)


def balance_deck(corner, control, skews, name="balance"):
    return skew_deck(corner, skews, "i(vhold)", name, bias=BALANCE_BIAS, inj="inj_en",
                     load=f"vhold vctrl 0 {control:.5f}", initial="", step=BALANCE_STEP,
                     stop=BALANCE_STOP)


def cycle_charge(time, current, period):
    """Charge into vctrl over one reference period from a run of the balance deck: the pulse's
    charge above the quiet current, and the quiet current over the whole period."""
    time, current = np.asarray(time), np.asarray(current)
    quiet = (time >= BALANCE_QUIET[0]) & (time <= BALANCE_QUIET[1])
    if quiet.sum() < 3:
        raise ngspice.SimulationError("balance: too few quiet points")
    leak = float(np.mean(current[quiet]))
    keep = time >= BALANCE_QUIET[1]
    pulse = float(np.trapezoid(current[keep] - leak, time[keep]))
    return pulse + leak * period


def balance_zero(skews, charges):
    """The skew (s) at which the net charge crosses zero, linear between the bracketing runs."""
    order = np.argsort(skews)
    skews, charges = np.asarray(skews)[order], np.asarray(charges)[order]
    for index in range(len(skews) - 1):
        low, high = charges[index], charges[index + 1]
        if low == 0:
            return float(skews[index])
        if low * high < 0:
            return float(skews[index] + (skews[index + 1] - skews[index]) * -low / (high - low))
    raise ValueError(f"balance: the charge does not cross zero over skews {skews.tolist()}")


def detector_offset(corner, control, period, temp=None, skews=BALANCE_SKEWS):
    """The divided-edge skew (s, positive late) at which the detector and the pump with injection
    on put no net charge on vctrl over a reference period, vctrl held at control.

    Where the zero is not bracketed, runs 2, 4, 8, 16 and 32 ps beyond the ends are added in turn.
    """
    charges, new = {}, list(skews)
    for widen in (2.0, 4.0, 8.0, 16.0, 32.0, None):
        name = f"balance_{len(charges)}"
        ngspice.run_settling(name, balance_deck(corner, control, new, name), temp=temp)
        for index, skew in enumerate(new):
            time, (current,) = ngspice.read_table(ngspice.folder() / f"{name}_{index}.txt", 1)
            if time[-1] < 0.99 * BALANCE_STOP:
                raise ngspice.SimulationError(f"balance: run at {skew} ps ends early")
            charges[skew] = cycle_charge(time, current, period)
        ordered = sorted(charges)
        try:
            zero = balance_zero([s * 1e-12 for s in ordered], [charges[s] for s in ordered])
            return {"zero_s": zero, "skews_ps": ordered,
                    "charges_c": [charges[s] for s in ordered]}
        except ValueError:
            if widen is None:
                break
            new = [ordered[0] - widen, ordered[-1] + widen]
    raise ngspice.SimulationError(f"balance: no zero of the pump charge over skews "
                                  f"{sorted(charges)} ps")


def window_edge(passed, blocked):
    """Window edge (ps) halfway between the largest skew passed and the smallest one blocked
    beyond it."""
    if not blocked:
        raise ngspice.SimulationError("phase_ok never clears inside the swept skews")
    edge = min(blocked)
    inside = [skew for skew in passed if skew < edge]
    if not inside:
        raise ngspice.SimulationError("phase_ok is low at every swept skew")
    return (max(inside) + edge) / 2


# pump currents, clamps and window voltages at dc, with the bias cell
DRIVES = """vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vinj inj 0 0"""
PUMP = """
.include {drivers}
vsupply vdd 0 {{vdd}}
venable enable_in 0 {{vdd}}
xenable enable_in bias_en vdd 0 bench_buffer
xbias bias_en nbias icp vlow vmid vhigh vdd 0 bias
.option gminsteps=0
{drives}
vhl hold_low 0 0
vhm hold_mid 0 0
vhh hold_high 0 0
xcp up upb dn dnb inj hold_low hold_mid hold_high icp vlow vmid vhigh out vdd 0 charge_pump
vmeter vctrl out 0
vcontrol vctrl 0 0.325
.control
{runs}
.endc
"""


def pump_deck(runs):
    """The dc pump deck with its control lines."""
    return PUMP.format(drivers=tuning.DRIVERS, drives=DRIVES, runs="\n".join(runs))


def pump(corner, paths, temp=None):
    """UP and DN currents into vctrl, injection off and on, at the window points; the clamps'
    conductance and the window voltages."""
    vdd = corner["vdd"]
    settings = {"up": {"up": vdd, "upb": 0}, "dn": {"dn": vdd, "dnb": 0}}
    runs = ["op", "print v(vlow) v(vmid) v(vhigh)"]
    labels = []
    for name, drive in settings.items():
        for inj in (0, 1):
            label = f"{name}{inj}"
            labels.append(label)
            for node, value in drive.items():
                runs.append(f"alter v{node} dc = {value}")
            runs.append(f"alter vinj dc = {inj * vdd}")
            runs.append("dc vcontrol 0.2 0.45 0.125")
            runs.append(f"print i(vmeter) > pump_{label}.txt")
            for node in drive:
                runs.append(f"alter v{node} dc = {vdd if node.endswith('b') else 0}")
            runs.append("alter vinj dc = 0")
    clamps = []
    for hold in ("hl", "hm", "hh"):
        runs.append(f"alter v{hold} dc = {vdd}")
        runs.append(f"print i(vmeter) > clamp_{hold}_none.txt")
        runs.append("dc vcontrol 0.15 0.5 0.025")
        runs.append(f"print i(vmeter) > clamp_{hold}.txt")
        runs.append(f"alter v{hold} dc = 0")
        clamps.append(hold)
    log = ngspice.run_settling("pump", pump_deck(runs), temp=temp)
    window = {}
    for node in ("vlow", "vmid", "vhigh"):
        match = re.search(rf"^v\({node}\)\s*=\s*({ngspice.NUMBER})", log, re.M | re.I)
        if not match:
            raise ngspice.SimulationError(f"pump: no operating point value for {node}")
        window[node] = float(match.group(1))
    where = ngspice.folder()
    result = {"window": window, "volts": [0.2, 0.325, 0.45]}
    for label in labels:
        volts, current = _print_table(where / f"pump_{label}.txt")
        if len(current) != 3:
            raise ngspice.SimulationError(f"pump: {label} has {len(current)} points, not 3")
        # current from vctrl into the pump output is positive for DN
        result[label] = [float(-value if label.startswith("up") else value) for value in current]
    conductances = {}
    for hold, node in zip(clamps, ("vlow", "vmid", "vhigh")):
        volts, current = _print_table(where / f"clamp_{hold}.txt")
        near = np.abs(volts - window[node]) < 0.06
        if near.sum() < 3:
            raise ngspice.SimulationError(f"pump: too few clamp points near {node}")
        conductances[node] = float(np.polyfit(volts[near], current[near], 1)[0])
    result["clamp_siemens"] = conductances
    return result


def _print_table(path):
    """Index, sweep and value columns of an ngspice print file."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and re.fullmatch(r"\d+", fields[0]):
            try:
                rows.append((float(fields[1]), float(fields[2])))
            except ValueError:
                continue
    if not rows:
        raise ngspice.SimulationError(f"{path}: no rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


# bias start
START = """
.include {drivers}
vsupply vdd 0 {{vdd}}
* bias_en rises 1.01 ns in, through a bench buffer
{enable}
xenable enable_in bias_en vdd 0 bench_buffer
vcode0 b0 0 0
vcode1 b1 0 0
vcode2 b2 0 0
vcode3 b3 0 0
vcode4 b4 0 {{vdd}}
vcontrol vctrl 0 0.325
xbias bias_en nbias icp vlow vmid vhigh vdd 0 bias
xdac itune b0 b1 b2 b3 b4 nbias vdd 0 band_dac
xvtoi vctrl itune nbias vdd 0 vtoi
Ncp_load icp icp vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n
vmeter vdd tune_top 0
Nload0 itune itune tune_top tune_top pmos_lvt l=40n nfin=64 asej=46.656f adej=46.656f psej=3510n pdej=3510n
Cload itune 0 {{20f*cscale}}
.option gminsteps=0
.tran 20p 100n 0 20p
.control
option method=trap
run
wrdata start.txt i(vmeter)
.endc
"""


# middle of the enable edge, where the 20 ps ramp that it replaces had it
ENABLE_AT = 1.01e-9


def start_deck(corner):
    enable = Edges((ENABLE_AT,), EDGE).source("enable", "enable_in", corner["vdd"])
    return START.format(drivers=tuning.DRIVERS, enable=enable)


def bias_start(corner, paths, temp=None):
    """Time from bias_en to the tuning current within 2% of its final value (code 16)."""
    ngspice.run_settling("bias_start", start_deck(corner), temp=temp)
    time, (current,) = ngspice.read_table(ngspice.folder() / "start.txt", 1)
    final = np.mean(current[time > 90e-9])
    if abs(final) < 1e-6:
        raise ngspice.SimulationError("bias start: no tuning current")
    outside = np.abs(current / final - 1) > 0.02
    last = time[outside & (time > 1e-9)]
    if not len(last) or last[-1] > 85e-9:
        raise ngspice.SimulationError("bias start: the tuning current does not settle in 85 ns")
    return float(last[-1] - ENABLE_AT)


# loop filter from the netlist
def spice_number(text, scales):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9}
    expression = text.strip("{}").lower()
    expression = re.sub(r"(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])\b",
                        lambda m: f"({m.group(1)}*{units[m.group(2)]})", expression)
    if not re.fullmatch(r"[\d\.\*\+\-/()e a-z_]+", expression):
        raise ngspice.SimulationError(f"unreadable value {text}")
    return float(eval(expression, {"__builtins__": {}}, dict(scales)))


def loop_filter(corner, cells):
    """R, C1 and C2 of the loop filter cell at the corner, with its wire loads."""
    match = re.search(r"^\.subckt loop_filter .*?^\.ends", cells, re.M | re.S | re.I)
    if not match:
        raise ngspice.SimulationError("no loop_filter subcircuit in the netlist")
    scales = {"rscale": corner["rscale"], "cscale": corner["cscale"], "cwire": corner["cwire"]}
    values = {"r": 0.0, "c1": 0.0, "c2": 0.0}
    for line in match.group(0).splitlines()[1:-1]:
        fields = line.split()
        if len(fields) < 4 or fields[0].startswith("*"):
            continue
        name, first, second, value = fields[0].lower(), fields[1], fields[2], fields[3]
        nodes = {first.lower(), second.lower()}
        number = spice_number(value, scales)
        if name.startswith("r"):
            values["r"] += number
        elif name.startswith("c") and "nz" in nodes:
            values["c1"] += number
        elif name.startswith("c") and "vctrl" in nodes:
            values["c2"] += number
    if not all(values.values()):
        raise ngspice.SimulationError(f"loop filter not understood: {values}")
    # the top level's wire load on vctrl
    values["c2"] += corner["cwire"]
    return values


def measure(corner, parts=PARTS, codes=CODES, temp=None):
    """Parameters of the corner from the named block measurements; the rest stay typical."""
    return measure_with_figures(corner, parts, codes, temp)[0]


def measure_with_figures(corner, parts=PARTS, codes=CODES, temp=None, fine_code=None,
                         target=TARGET):
    """measure, and the figures behind each part; fine_code is the code tuned at more vctrl
    points and the code of the injection and detector-zero runs (by default the band search's
    code). The injection and detector zero are measured at target."""
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise ValueError(f"unknown parts {sorted(unknown)}")
    chosen = fine_code
    where = ngspice.folder()
    paths = tuning.paths(where, KIT)
    temp_value = corner_temperature(corner, temp)
    parameters = dataclasses.replace(model.typical(), corner=corner["name"], measured=[],
                                     supply_v=corner["vdd"])
    figures = {}

    if "tuning" in parts:
        table, fine_code = tune(corner, paths, codes, fine_code=fine_code, temp=temp,
                                target=target)
        parameters = fit_tuning(table, parameters)
        parameters.measured.append("tuning")
        figures["tuning_table"] = table
        figures["fine_code"] = fine_code
    if "window" in parts or "pump" in parts:
        pumped = pump(corner, paths, temp=temp)
        window = pumped["window"]
        parameters = dataclasses.replace(
            parameters, window_low_v=window["vlow"], window_mid_v=window["vmid"],
            window_high_v=window["vhigh"],
            clamp_siemens=float(np.mean(list(pumped["clamp_siemens"].values()))))
        parameters.measured.append("window")
        figures["pump"] = pumped
        if "pump" in parts:
            parameters = dataclasses.replace(
                parameters, pump_v=pumped["volts"], pump_up_a=pumped["up0"],
                pump_dn_a=pumped["dn0"], pump_up_inj_a=pumped["up1"], pump_dn_inj_a=pumped["dn1"])
            parameters.measured.append("pump")
    code = model.search_band(parameters, True, target / 16) if chosen is None else chosen
    control = parameters.vctrl_for(code, target) or parameters.window_mid_v
    if "injection" in parts:
        injected = injection(corner, paths, code, control, temp=temp, target=target)
        parameters = dataclasses.replace(
            parameters, injection_tphi_s=[float(t) for t in injected["tphi_s"]],
            injection_delay_s=[float(d) for d in injected["delay_s"]],
            injection_period_s=injected["period_s"], pulse_width_s=injected["pulse_width_s"])
        parameters.measured.append("injection")
        figures["injection"] = injected
    if "detector" in parts:
        zero = detector_zero(corner, paths, code, control, temp=temp, target=target)
        window = detector(corner, paths, temp=temp)
        parameters = dataclasses.replace(
            parameters, detector_zero_tphi_s=zero["zero_tphi_s"],
            phase_ok_early_s=window["early_s"], phase_ok_late_s=window["late_s"],
            reset_pulse_s=window["reset_pulse_s"])
        parameters.measured.append("detector")
        figures["zero"] = zero
        figures["detector"] = window
        if "pump" in parts:
            # the transient's zero beyond the DC currents' mismatch over the reset pulse
            balance = detector_offset(corner, control, 16 / target, temp=temp)
            up, dn = parameters.pump_currents(control, True)
            parameters = dataclasses.replace(parameters, detector_offset_s=balance["zero_s"] - (
                model.static_offset(up, dn, parameters.reset_pulse_s)))
            figures["balance"] = balance
    if "bias" in parts:
        parameters = dataclasses.replace(parameters, bias_start_s=bias_start(corner, paths, temp))
        parameters.measured.append("bias")
    if "filter" in parts:
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        values = loop_filter(corner, cells)
        parameters = dataclasses.replace(parameters, filter_r_ohm=values["r"],
                                         filter_c1_f=values["c1"], filter_c2_f=values["c2"])
        parameters.measured.append("filter")
    parameters = dataclasses.replace(
        parameters, generated_by=f"tyrinjectclock.blocks.measure at {corner['name']}, "
                                 f"{temp_value:g} C, parts {', '.join(parameters.measured)}")
    parameters.check()
    return parameters, figures


# detector paths under threshold mismatch: every copy its own instances, fed from shared sources
SEEDS = tuple(range(101, 121))
DETECTOR_ROLES = (("inj", "edge_latch"), ("inj", "pulse_gen"), ("replica", "pulse_gen"),
                  ("replica", "pulse_latch"), ("replica", "replica_load"),
                  ("replica", "retimer"), ("ref", "edge_latch"), ("divided", "retimer"),
                  ("div", "edge_latch"))
PATHS_SOURCES = """
.include {drivers}
.include {cells}
vsupply vdd 0 {{vdd}}
{sources}
"""
PATHS_COPY = """
xref_drive_{tag} reference ref_{tag} vdd 0 bench_buffer
xrefb_drive_{tag} reference_b refb_{tag} vdd 0 bench_buffer
xdivided_drive_{tag} divided divout_{tag} vdd 0 bench_buffer
xclock_drive_{tag} clock outp_{tag} vdd 0 bench_buffer
xinj_latch_{tag} ref_{tag} refb_{tag} inj_ref_{tag} vdd 0 {edge_latch_inj}
xpulse_inj_{tag} inj_ref_{tag} vdd inj_{tag} vdd 0 {pulse_gen_inj}
xpulse_replica_{tag} inj_ref_{tag} vdd replica_pulse_{tag} vdd 0 {pulse_gen_replica}
xreplica_outp_{tag} replica_pulse_{tag} refb_{tag} replica_outp_{tag} vdd 0 {pulse_latch_replica}
xreplica_load_{tag} replica_pulse_{tag} replica_outp_{tag} vdd 0 {replica_load_replica}
xreplica_retimer_{tag} replica_outp_{tag} vdd refb_{tag} replica_retimed_{tag} vdd 0 {retimer_replica}
xref_latch_{tag} replica_retimed_{tag} refb_{tag} ref_edge_{tag} vdd 0 {edge_latch_ref}
xretimer_{tag} outp_{tag} divout_{tag} 0 div_retimed_{tag} vdd 0 {retimer_divided}
xdiv_latch_{tag} div_retimed_{tag} refb_{tag} div_edge_{tag} vdd 0 {edge_latch_div}
Ninj_load_{tag} inj_ramp_{tag} inj_{tag} 0 0 nmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n
Cinj_ramp_{tag} inj_ramp_{tag} 0 {{52f*cscale}}
xoutp_load_{tag} 0 outp_{tag} vdd 0 replica_load
Nref_edge_n_{tag} ref_edge_load_{tag} ref_edge_{tag} 0 0 nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n
Nref_edge_p_{tag} ref_edge_load_{tag} ref_edge_{tag} vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n
Ndiv_edge_n_{tag} div_edge_load_{tag} div_edge_{tag} 0 0 nmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n
Ndiv_edge_p_{tag} div_edge_load_{tag} div_edge_{tag} vdd vdd pmos_slvt l=20n nfin=4 asej=2.916f adej=2.916f psej=270n pdej=270n
Cw_ref_{tag} ref_{tag} 0 {{cwire}}
Cw_refb_{tag} refb_{tag} 0 {{cwire}}
Cw_inj_ref_{tag} inj_ref_{tag} 0 {{cwire}}
Cw_inj_{tag} inj_{tag} 0 {{cwire}}
Cw_outp_{tag} outp_{tag} 0 {{cwire}}
Cw_replica_pulse_{tag} replica_pulse_{tag} 0 {{cwire}}
Cw_replica_outp_{tag} replica_outp_{tag} 0 {{cwire}}
Cw_replica_retimed_{tag} replica_retimed_{tag} 0 {{cwire}}
Cw_ref_edge_{tag} ref_edge_{tag} 0 {{cwire}}
Cw_div_retimed_{tag} div_retimed_{tag} 0 {{cwire}}
Cw_div_edge_{tag} div_edge_{tag} 0 {{cwire}}
.ic v(xinj_latch_{tag}.qb)={{vdd}} v(xref_latch_{tag}.qb)={{vdd}} v(xdiv_latch_{tag}.qb)={{vdd}}
+ v(xreplica_outp_{tag}.qb)={{vdd}} v(div_retimed_{tag})=0 v(xretimer_{tag}.s_z)={{vdd}}
"""
PATHS_PROBES = ("inj", "ref_edge", "outp", "div_edge")
# KLU factors the matrix of 21 copies in a fraction of Sparse's time, with the same figures
KLU = ".option klu"


def copy_tags(seeds):
    return ["nominal"] + [f"s{seed}" for seed in seeds]


# the divided retimer is clocked once with its data low before the edge that counts, as outp
# clocks it every cycle in the loop; the run starts from rest (uic) and its nodes have settled by
# the first clock edge. The sources start their 20 ps ramps at these times.
PATHS_EDGES = (15e-12, 55e-12, 115e-12)


def paths_sources(vdd):
    """The detector-path deck's four sources, each edge 10 ps after its ramp start."""
    early, edge, clock = (time + 10e-12 for time in PATHS_EDGES)
    lines = [Edges((edge,), EDGE).source("reference", "reference", vdd),
             Edges((edge,), EDGE, high=True).source("reference_b", "reference_b", vdd),
             Edges((edge,), EDGE).source("divided", "divided", vdd),
             Edges((early, early + 40e-12, clock), EDGE).source("clock", "clock", vdd)]
    return "\n".join(lines)


def paths_deck(corner, netlist, copies, vectors, step, stop, start):
    """The detector-path deck: shared sources, the copies, and one transient."""
    return "\n".join([PATHS_SOURCES.format(drivers=tuning.DRIVERS, cells=netlist,
                                           sources=paths_sources(corner["vdd"]))] + copies + [
        KLU, f".tran {step:g} {stop:g} 0 {step:g} {start}", ".control", "option method=trap",
        "run", f"wrdata paths.txt {vectors}", ".endc"])


def paths_mismatch(corner, paths, seeds=SEEDS, temp=None, step=STEP, stop=0.25e-9, start="uic"):
    """Detector zero and its replica-path part of a nominal copy and of each seed's copy.

    The oscillator is left out: an outp-like edge from a bench buffer clocks each divided-path
    retimer, so only the offsets against the nominal copy carry over to the loop. Returns
    {tag: {"zero_s", "replica_s"}} with zero_s as blocks.detector_zero takes it and replica_s
    the injection pulse minus ref_edge. A seed's copy that leaves out an edge gets
    {"missing": probe} instead.
    """
    vdd = corner["vdd"]
    where = ngspice.folder()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    edge = PATHS_EDGES[1]
    tags = copy_tags(seeds)
    own, copies = [], []
    for tag, seed in zip(tags, (None,) + tuple(seeds)):
        text, _ = mismatch.own_copies(cells, DETECTOR_ROLES, tag, seed)
        own.append(text)
        names = {f"{cell}_{role}": f"{cell}_{role}_{tag}" for role, cell in DETECTOR_ROLES}
        copies.append(PATHS_COPY.format(tag=tag, **names))
    netlist = where / "paths_cells.spice"
    netlist.write_text("\n".join(own) + "\n")
    vectors = " ".join(f"v({probe}_{tag})" for tag in tags for probe in PATHS_PROBES)
    body = paths_deck(corner, netlist, copies, vectors, step, stop, start)
    ngspice.run_settling("paths", body, temp=temp)
    time, waves = ngspice.read_table(where / "paths.txt", len(tags) * len(PATHS_PROBES))
    result = {}
    for index, tag in enumerate(tags):
        found = {}
        for offset, probe in enumerate(PATHS_PROBES):
            rises = crossings(time, waves[index * len(PATHS_PROBES) + offset], vdd / 2)
            rises = rises[rises > edge]
            if len(rises):
                found[probe] = rises[0]
            elif tag == tags[0]:
                raise ngspice.SimulationError(f"detector paths: no {probe} edge in copy {tag}")
            else:
                found = {"missing": probe}
                break
        if "missing" in found:
            result[tag] = found
            continue
        replica = found["inj"] - found["ref_edge"]
        result[tag] = {"zero_s": float(replica + found["div_edge"] - found["outp"]),
                       "replica_s": float(replica), "edges": found}
    return result


# charge pump under threshold mismatch: every copy its own pump and bench bias, at dc
PUMP_ROLES = (("pump", "charge_pump"),)
PUMP_BIAS = 10e-6
PUMP_POINTS = (0.2, 0.325, 0.45)
SWEEP = (0.175, 0.475, 0.0125)
COLD = -40.0
# up, dn and inj of each drive state; in the dummy state both sources are steered to the dummy node
PUMP_STATES = {"up0": (1, 0, 0), "up1": (1, 0, 1), "dn0": (0, 1, 0), "dn1": (0, 1, 1),
               "dummy": (0, 0, 1)}
PUMP_RUNS = ("pump_nominal",) + tuple(f"pump_{state}" for state in PUMP_STATES)
PUMP_SOURCES = """
.include {cells}
vsupply vdd 0 {{vdd}}
vlow vlow 0 0.2
vmid vmid 0 0.325
vhigh vhigh 0 0.45
vcontrol vctrl 0 {control:g}
"""
PUMP_DRIVE = """
vup_{state} up_{state} 0 {{{up}*vdd}}
vupb_{state} upb_{state} 0 {{{upb}*vdd}}
vdn_{state} dn_{state} 0 {{{dn}*vdd}}
vdnb_{state} dnb_{state} 0 {{{dnb}*vdd}}
vinj_{state} inj_{state} 0 {{{inj}*vdd}}
"""
PUMP_COPY = """
iicp_{name} icp_{name} 0 {bias:g}
xcp_{name} up_{state} upb_{state} dn_{state} dnb_{state} inj_{state} 0 0 0 icp_{name} vlow vmid
+ vhigh out_{name} vdd 0 charge_pump_pump_{tag}
vmeter_{name} vctrl out_{name} 0
"""


def pump_drive(state):
    up, dn, inj = PUMP_STATES[state]
    return PUMP_DRIVE.format(state=state, up=up, upb=1 - up, dn=dn, dnb=1 - dn, inj=inj)


def pump_copies(states, tags):
    return [PUMP_COPY.format(name=f"{state}_{tag}", state=state, tag=tag, bias=PUMP_BIAS)
            for state in states for tag in tags]


def pump_nominal(corner, paths, netlist, temp=None):
    """Node voltages of the nominal copy in each drive state at the bottom of the window, as
    {state: {node: V}}, nodes named inside the copy ("dummy") and "icp" for its bias node."""
    where = ngspice.folder()
    vdd = corner["vdd"]
    lines = [PUMP_SOURCES.format(kit=paths["kit"], cells=netlist, control=PUMP_POINTS[0]),
             PUMP_DRIVE.format(state="nominal", up=0, upb=0, dn=0, dnb=0, inj=0),
             PUMP_COPY.format(name="nominal", state="nominal", tag="nominal", bias=PUMP_BIAS),
             ".control"]
    for state, (up, dn, inj) in PUMP_STATES.items():
        levels = {"up": up, "upb": 1 - up, "dn": dn, "dnb": 1 - dn, "inj": inj}
        lines += [f"alter v{node}_nominal dc = {level * vdd:g}" for node, level in levels.items()]
        lines += ["op", f"print all > pump_nominal_{state}.txt"]
    lines.append(".endc")
    # source stepping alone finds these points in half the steps of the usual gmin stepping
    body = "\n".join(lines)
    ngspice.run_first("pump_nominal", [ngspice.with_solver(body, ".option noopiter gminsteps=0")]
                      + ngspice.solver_variants(body), temp=temp)

    result = {}
    for state in PUMP_STATES:
        voltages = {}
        for line in (where / f"pump_nominal_{state}.txt").read_text().splitlines():
            name, _, value = line.partition(" = ")
            name = name.strip().lower()
            # the models' internal nodes take no nodeset
            if name.startswith("xcp_nominal.") and "#" not in name:
                voltages[name.removeprefix("xcp_nominal.")] = float(value)
            elif name == "icp_nominal":
                voltages["icp"] = float(value)
        if "dummy" not in voltages:
            raise ngspice.SimulationError(f"pump mismatch: no nominal operating point in {state}")
        result[state] = voltages
    return result


def pump_nodesets(nominal, states, tags):
    lines = []
    for state in states:
        for tag in tags:
            name = f"{state}_{tag}"
            for node, value in nominal[state].items():
                net = f"icp_{name}" if node == "icp" else f"xcp_{name}.{node}"
                lines.append(f".nodeset v({net})={value:.6g}")
    return "\n".join(lines)


def pump_run(name, state, tags, nominal, control, netlist, paths, runs, temp=None):
    """One drive state's run of every copy, and each copy in a run of its own where the run of
    all of them fails, so that a copy without an operating point is a figure of the run and not
    its end (design review K4). runs(tags, suffix) gives the control lines, which write their
    tables with the suffix. Returns ({tag: suffix of the table that holds it}, {tag: reason})."""
    def deck(chosen, suffix):
        lines = [PUMP_SOURCES.format(kit=paths["kit"], cells=netlist, control=control), KLU,
                 pump_drive(state)] + pump_copies([state], chosen)
        if nominal is not None:
            lines.append(pump_nodesets(nominal, [state], chosen))
        ngspice.run_settling(name + suffix, "\n".join(lines + runs(chosen, suffix) + [".endc"]),
                             temp=temp)

    try:
        deck(tags, "")
        return {tag: "" for tag in tags}, {}
    except ngspice.SimulationError:
        pass
    solved, failed = {}, {}
    for tag in tags:
        try:
            deck([tag], f"_{tag}")
            solved[tag] = f"_{tag}"
        except ngspice.SimulationError as failure:
            failed[tag] = str(failure)
    return solved, failed


def pump_mismatch(corner, paths, seeds=SEEDS, temp=None):
    """Pump currents and the dummy node of a nominal copy and of each seed's.

    UP and DN currents into vctrl, injection off and on, at PUMP_POINTS; with injection on and
    both sources steered to the dummy node, the dummy node minus vctrl and the current in the
    dummy buffer's output sink over the SWEEP of vctrl, and the dummy node again at -40 C.
    Returns {"volts", "sweep", "failed": {tag: {state: reason}}, tag: {"up0", "dn0", "up1",
    "dn1": A at volts, "dummy", "dummy_cold": V, "sink": A over the sweep}}; a copy that found
    no operating point in a state has no entry for it and stands in "failed".

    Every copy starts its operating point from the nominal copy's node voltages in its own
    drive state, solved first in a run of that copy alone. From there Newton converges in a
    few steps, where a start from zero needs gmin or source stepping on the whole run. Where
    the nominal copy's run finds no point, the copies start without it.
    """
    where = ngspice.folder()
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    volts = np.round(np.arange(SWEEP[0], SWEEP[1] + SWEEP[2] / 2, SWEEP[2]), 6)
    tags = copy_tags(seeds)
    own = [mismatch.own_copies(cells, PUMP_ROLES, tag, seed)[0]
           for tag, seed in zip(tags, (None,) + tuple(seeds))]
    netlist = where / "pump_cells.spice"
    netlist.write_text("\n".join(own) + "\n")
    result = {"volts": list(PUMP_POINTS), "sweep": [float(v) for v in volts], "failed": {}}
    for tag in tags:
        result[tag] = {}
    try:
        nominal = pump_nominal(corner, paths, netlist, temp)
    except ngspice.SimulationError as failure:
        nominal = None
        result["failed"].setdefault("nominal", {})["start"] = str(failure)

    def table(name, suffix, chosen, axis_values):
        axis, columns = ngspice.read_table(where / f"pump_mismatch_{name}{suffix}.txt",
                                           len(chosen))
        if len(axis) != len(axis_values) or np.max(np.abs(axis - axis_values)) > 1e-6:
            raise ngspice.SimulationError(f"pump mismatch: {name} has {len(axis)} points, "
                                          f"not {len(axis_values)}")
        return dict(zip(chosen, columns))

    def columns(name, solved, axis_values):
        found = {}
        for suffix in sorted(set(solved.values())):
            chosen = [tag for tag in tags if solved.get(tag) == suffix]
            found.update(table(name, suffix, chosen, axis_values))
        return found

    def mark(failed, state):
        for tag, reason in failed.items():
            result["failed"].setdefault(tag, {})[state] = reason

    # one run a pumping state
    pumping = [state for state in PUMP_STATES if state != "dummy"]
    low, high = PUMP_POINTS[0], PUMP_POINTS[-1]
    points = np.array(PUMP_POINTS)
    for state in pumping:
        def runs(chosen, suffix, state=state):
            meters = " ".join(f"i(vmeter_{state}_{tag})" for tag in chosen)
            return [".control", f"save {meters}",
                    f"dc vcontrol {low} {high} {PUMP_POINTS[1] - low:g}",
                    f"wrdata pump_mismatch_{state}{suffix}.txt {meters}"]
        solved, failed = pump_run(f"pump_{state}", state, tags, nominal, low, netlist, paths,
                                  runs, temp)
        mark(failed, state)
        # current from vctrl into the pump output is positive for DN
        sign = -1 if state.startswith("up") else 1
        for tag, column in columns(state, solved, points).items():
            result[tag][state] = [float(sign * value) for value in column]

    # the dummy state over the sweep, at the corner's temperature and at -40 C
    cold = corner_temperature(corner, temp) != COLD

    def dummy_runs(chosen, suffix):
        dummies = " ".join(f"v(xcp_dummy_{tag}.dummy)" for tag in chosen)
        sinks = " ".join(f"@n.xcp_dummy_{tag}.nbuf_out[ids]" for tag in chosen)
        sweep = "dc vcontrol {} {} {}".format(*SWEEP)
        lines = [".control", f"save {dummies} {sinks}", sweep,
                 f"wrdata pump_mismatch_dummy{suffix}.txt {dummies}",
                 f"wrdata pump_mismatch_sink{suffix}.txt {sinks}"]
        if cold:
            lines += [f"option temp={COLD:g}", sweep,
                      f"wrdata pump_mismatch_cold{suffix}.txt {dummies}"]
        return lines

    solved, failed = pump_run("pump_dummy", "dummy", tags, nominal, SWEEP[0], netlist, paths,
                              dummy_runs, temp)
    mark(failed, "dummy")
    for tag, column in columns("dummy", solved, volts).items():
        result[tag]["dummy"] = [float(v) for v in column - volts]
    for tag, column in columns("sink", solved, volts).items():
        result[tag]["sink"] = [float(abs(i)) for i in column]
    for tag, column in (columns("cold", solved, volts) if cold else {}).items():
        result[tag]["dummy_cold"] = [float(v) for v in column - volts]
    if not cold:
        for tag in solved:
            result[tag]["dummy_cold"] = result[tag]["dummy"]
    return result
