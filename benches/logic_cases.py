import copy
import dataclasses
import json
import math
import os
import pathlib
import types

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge

from tyrinjectclock import cosim, model

ROOT = pathlib.Path(__file__).resolve().parents[1]
RECORDS = pathlib.Path(os.environ.get("LOGIC_RECORDS", "records"))
LOCK_LIMIT_S = 3e-6
TRACK_LIMIT = 300
TRACK_SHARE = 0.75
# steps of the relock after a loss of lock, in reference cycles: tracking up to its limit,
# injection settle, two qualification windows and the read-back of the second count
RELOCK_LIMIT = TRACK_LIMIT + 32 + 64 + 4
# div4 cycles from the last reference edge to the fall of lock: two synchroniser stages and
# the compare stage before the 64 counted cycles, and one more where the first stage misses
# the last change of the reference-domain toggle
WATCHDOG_DROP_LIMIT = 3 + 64 + 1
WINDOWS = (20e-12, 30e-12)
CORNERS = ("tt", "ss", "ff")
F_REF = (250e6, 281.25e6)
CTRL_16 = cosim.ENABLE | cosim.RATIO16 | cosim.INJECT
CTRL_12 = cosim.ENABLE | cosim.INJECT


class Record:
    """One case's checks and printed figures. rows holds the figures of the project's own rows;
    the bench prints the worst over the cases of each."""

    def __init__(self, name):
        self.name = name
        self.checks = []
        self.figures = {}
        self.rows = {}

    def check(self, label, ok, detail=""):
        self.checks.append({"check": label, "ok": bool(ok), "detail": str(detail)})
        return bool(ok)

    def finish(self):
        RECORDS.mkdir(parents=True, exist_ok=True)
        (RECORDS / f"{self.name}.json").write_text(
            json.dumps({"case": self.name, "checks": self.checks, "figures": self.figures,
                        "rows": self.rows}, indent=1))
        failed = [c for c in self.checks if not c["ok"]]
        assert not failed, "checks failed: " + "; ".join(f"{c['check']} ({c['detail']})"
                                                         for c in failed)


# plants

def corner_parameters(corner):
    path = ROOT / f"tests/cases/model_{corner}.json"
    if path.exists():
        return model.Parameters.load(path), str(path.relative_to(ROOT))
    return model.typical(), "model.typical()"


def scaled(parameters, factor):
    """The same tuning curves with every frequency multiplied by factor."""
    changed = copy.deepcopy(parameters)
    changed.charge_time_s /= factor
    changed.latch_delay_s /= factor
    return changed


def placed(parameters, ratio16, f_ref, code, above_mid_lsb):
    """Scaled so that the target lies above_mid_lsb band steps above code's mid-window point."""
    target = (16 if ratio16 else 12) * f_ref
    shifted = copy.deepcopy(parameters)
    shifted.offset_lsb += above_mid_lsb
    return scaled(parameters, target / shifted.frequency(code, parameters.window_mid_v))


def mid_count(parameters, ratio16, f_ref, code):
    return 48 * parameters.frequency(code, parameters.window_mid_v) / 4 / f_ref


async def started(dut, parameters, ratio16=True, f_ref=250e6, control=None, **options):
    loop = model.Loop(parameters, ratio16=ratio16, f_ref=f_ref, seed=1)
    harness = cosim.Harness(dut, cosim.ModelPlant(loop), f_ref, **options)
    await harness.start()
    if control is None and not ratio16:
        control = CTRL_12
    if control is not None:
        await harness.run(3)
        harness.write(cosim.CTRL, control)
    return harness


async def until_lock(harness, cycles=1000):
    return await harness.run(cycles, until=lambda entry: entry["lock"])


# trace analysis

def toggles(trace, start=0):
    return [entry["cycle"] for before, entry in zip(trace[start:], trace[start + 1:])
            if entry["mark"] != before["mark"]]


def first(trace, predicate, start=0):
    for entry in trace[start:]:
        if predicate(entry):
            return entry["cycle"]
    return None


def constant(trace, begin, end, keys=("band", "inj_en", "hold_low", "hold_mid", "hold_high")):
    return all(trace[k][key] == trace[begin][key] for k in range(begin, end) for key in keys)


def check_sequence(record, trace, ratio16, start=0, inject=True, release_s=None, restart=None):
    """The start-up rules on one sequence that begins at trace[start] with bias off or restarting.

    restart is the cycle of a register write that restarted the sequence during its bias wait.
    Returns the cycle of lock or None.
    """
    n = 16 if ratio16 else 12
    target, floor, lock_target = 12 * n, 6 * n, 8 * n
    bias = first(trace, lambda e: e["state"] == "bias" and e["bias_en"], start)
    if bias is not None and restart is not None:
        bias = max(bias, restart + 1)
    if not record.check("bias enabled", bias is not None):
        return None
    marks = [t for t in toggles(trace, bias) if t > bias]
    record.check("bias wait of 16 cycles with hold_mid", marks and marks[0] - bias == 16
                 and all(trace[k]["hold_mid"] and not trace[k]["inj_en"]
                         for k in range(bias, marks[0])),
                 f"first window {marks[0] - bias if marks else None} cycles after bias_en")

    # band search
    probes = []
    for step in range(5):
        if len(marks) < 2 * step + 2:
            break
        opening, closing = marks[2 * step], marks[2 * step + 1]
        read = closing + 4
        if read >= len(trace):
            break
        probes.append((trace[opening]["band"], trace[read]["count"], opening, closing))
        if trace[read]["count"] < floor:
            break
    record.figures["probes"] = [(code, count) for code, count, _, _ in probes]
    spacing = [(b[2] - a[2], a[3] - a[2]) for a, b in zip(probes, probes[1:])]
    record.check("search windows of 48 cycles, 52 apart",
                 all(gap == 52 and width == 48 for gap, width in spacing)
                 and all(p[3] - p[2] == 48 for p in probes), spacing)
    record.check("search with injection off, hold_mid and a fixed code through each window",
                 all(constant(trace, p[2], p[3]) and trace[p[2]]["hold_mid"]
                     and not trace[p[2]]["inj_en"] and not trace[p[2]]["hold_low"]
                     and not trace[p[2]]["hold_high"] for p in probes))
    dead = any(count < floor for _, count, _, _ in probes)
    after = (probes[-1][3] + 4) if probes else bias
    if dead:
        failed = first(trace, lambda e: e["state"] == "fail", after)
        record.check("dead count ends the search in band fail", failed == after
                     and trace[failed]["band_fail"], f"fail at {failed}, read at {after}")
        return None
    if not record.check("five probes", len(probes) == 5, len(probes)):
        return None
    expected_codes = []
    prefix = 0
    for step in range(5):
        expected_codes.append(prefix | (16 >> step))
        if probes[step][1] < target:
            prefix |= 16 >> step
    record.check("binary search codes", [p[0] for p in probes] == expected_codes,
                 [p[0] for p in probes])
    slow = [count < target for _, count, _, _ in probes]
    nearest = min(probes, key=lambda p: abs(p[1] - target))[0]
    chosen = trace[after]["band"]

    # end-code check
    if all(slow) or not any(slow):
        end = 31 if all(slow) else 0
        clamp = "hold_high" if all(slow) else "hold_low"
        entry = trace[after]
        record.check(f"end code {end} counted with {clamp}", entry["state"] == "check"
                     and chosen == end and entry[clamp] and not entry["hold_mid"]
                     and not entry["inj_en"])
        check_marks = [t for t in marks if t > after][:2]
        record.check("end-code window 48 cycles after 4 of settling",
                     len(check_marks) == 2 and check_marks[0] == after + 4
                     and check_marks[1] == after + 52 and constant(trace, after,
                                                                   check_marks[1]),
                     check_marks)
        if len(check_marks) < 2 or check_marks[1] + 4 >= len(trace):
            return None
        count = trace[check_marks[1] + 4]["count"]
        record.figures["end_check"] = (end, count)
        reaches = count >= target if end == 31 else 0 < count <= target
        verdict = trace[check_marks[1] + 4]
        if not reaches:
            record.check("end band that misses sets band fail", verdict["state"] == "fail"
                         and verdict["band_fail"] and not verdict["inj_en"]
                         and not verdict["lock"], verdict["state"])
            return None
        track = check_marks[1]
        record.check("end band that reaches goes on tracking", verdict["state"] == "track",
                     verdict["state"])
    else:
        record.check("nearest probed code kept", chosen == nearest,
                     f"chose {chosen}, nearest {nearest}")
        track = after
    record.figures["code"] = chosen
    return check_tracking_to_lock(record, trace, track, ratio16, inject, release_s)


def check_tracking_to_lock(record, trace, track, ratio16, inject=True, release_s=None,
                           prefix=""):
    """Tracking from trace[track], then injection settle, qualification and lock.

    Its figures are named with prefix. Returns the cycle of lock or None.
    """
    lock_target = 8 * (16 if ratio16 else 12)
    marks = toggles(trace, track)
    settle = first(trace, lambda e: e["state"] != "track", track + 1)
    if not record.check("tracking ends", settle is not None):
        return None
    record.check("tracking with injection off and no clamp",
                 all(not trace[k]["inj_en"] and not trace[k]["hold_low"]
                     and not trace[k]["hold_mid"] and not trace[k]["hold_high"]
                     for k in range(track, settle)))
    record.figures[prefix + "tracking_cycles"] = settle - track
    if trace[settle]["state"] != "settle":
        record.check("tracking ends in settle", False, trace[settle]["state"])
        return None
    seen = [trace[k]["phase_ok"] for k in range(settle - 18, settle - 2)]
    earlier = [trace[k]["phase_ok"] for k in range(settle - 19, settle - 3)]
    record.check("tracking ends on the 16th consecutive phase_ok",
                 all(seen) and not (all(earlier) and settle - 19 + 2 >= track)
                 and settle - track <= TRACK_LIMIT, f"{settle - track} cycles")

    # injection, qualification and lock
    qualify = [t for t in marks if t > settle][:3]
    record.check("injection settles 32 cycles", qualify and qualify[0] == settle + 32
                 and all(trace[k]["inj_en"] == int(inject) for k in range(settle, qualify[0])),
                 qualify[:1])
    locked = first(trace, lambda e: e["lock"], settle)
    if not record.check("lock asserts", locked is not None):
        return None
    counts = [trace[t + 4]["count"] for t in qualify[1:3] if t + 4 < len(trace)]
    record.figures[prefix + "qualification_counts"] = counts
    record.check("lock after two 32-cycle windows within one count of 8N",
                 len(qualify) == 3 and qualify[1] - qualify[0] == 32
                 and qualify[2] - qualify[1] == 32 and locked == qualify[2] + 4
                 and all(abs(c - lock_target) <= 1 for c in counts)
                 and all(trace[k]["phase_ok"] for k in range(qualify[0] - 1, qualify[2] + 3)),
                 f"windows {qualify}, lock {locked}, counts {counts}")
    record.check("lock with injection as set", trace[locked]["inj_en"] == int(inject))
    if release_s is not None:
        seconds = trace[locked]["time_s"] - release_s
        record.figures[prefix + "lock_time_us"] = round(seconds * 1e6, 4)
        record.check("lock within 3 us", seconds <= LOCK_LIMIT_S, f"{seconds * 1e6:.3f} us")
    return locked


def check_locked_through(record, trace, begin, end, label="lock held"):
    bad = [k for k in range(begin, end) if not trace[k]["lock"] or trace[k]["lock_lost"]]
    return record.check(label, not bad, f"lost at {bad[:1]}")


# cases

@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ratio16=(True, False), f_ref=F_REF)
async def start_from_reset(dut, corner, ratio16, f_ref):
    parameters, source = corner_parameters(corner)
    name = f"start_{corner}_n{16 if ratio16 else 12}_{f_ref / 1e6:g}mhz"
    record = Record(name)
    record.figures["parameters"] = source
    harness = await started(dut, parameters, ratio16, f_ref)
    await until_lock(harness, 1000)
    locked = check_sequence(record, harness.trace, ratio16, release_s=harness.release_s,
                            restart=harness.applied[-1] if harness.applied else None)
    tracking_share(record)
    if locked is not None:
        await harness.run(70)
        check_locked_through(record, harness.trace, locked, harness.index)
    no_sticky(record, harness.trace)
    record.finish()


def no_sticky(record, trace):
    """A start with a running reference: no timeout, no lost reference, no loss of lock."""
    record.check("no sticky status bit set", not any(
        e[key] for e in trace for key in ("track_timeout", "reference_lost", "lock_lost",
                                          "band_fail")))


def tracking_share(record):
    cycles = record.figures.get("tracking_cycles")
    share = None if cycles is None else round(cycles / TRACK_LIMIT, 4)
    record.figures["tracking_share"] = share
    record.rows["tracking_share_max"] = share
    record.check(f"tracking within {TRACK_SHARE} of its {TRACK_LIMIT}-cycle limit",
                 share is not None and share <= TRACK_SHARE, f"{cycles} cycles")


@cocotb.test()
@cocotb.parametrize(corner=CORNERS, ratio16=(True, False), f_ref=F_REF, window=WINDOWS)
async def tracking_window(dut, corner, ratio16, f_ref, window):
    """Both edges of the phase_ok window at one end of the 20 to 30 ps row."""
    parameters, source = corner_parameters(corner)
    parameters = dataclasses.replace(parameters, phase_ok_early_s=window, phase_ok_late_s=window)
    name = (f"tracking_{corner}_n{16 if ratio16 else 12}_{f_ref / 1e6:g}mhz"
            f"_window{window * 1e12:g}ps")
    record = Record(name)
    record.figures["parameters"] = source
    harness = await started(dut, parameters, ratio16, f_ref)
    await until_lock(harness, 1200)
    trace = harness.trace
    check_sequence(record, trace, ratio16, release_s=harness.release_s,
                   restart=harness.applied[-1] if harness.applied else None)
    tracking_share(record)
    no_sticky(record, trace)
    record.finish()


@cocotb.test()
async def every_band_too_fast(dut):
    parameters = placed(model.typical(), True, 250e6, 0, -3.0)
    await failed_search(dut, Record("every_band_too_fast"), parameters)


@cocotb.test()
async def every_band_too_slow(dut):
    """Then ref_clk held low for 100 cycles in the fail state."""
    parameters = placed(model.typical(), True, 250e6, 31, 3.0)
    await failed_search(dut, Record("every_band_too_slow"), parameters, stop=100)


async def failed_search(dut, record, parameters, disturb=None, stop=0):
    harness = await started(dut, parameters)
    harness.disturb = disturb
    await harness.run(420, until=lambda entry: entry["state"] == "fail")
    await harness.run(40)
    if stop:
        harness.stop_reference(stop)
        await harness.run(stop + 1 + 20)
        record.check("a stopped reference in fail sets reference lost, and fail holds",
                     harness.trace[-1]["reference_lost"] and not harness.trace[-1]["lock_lost"])
    trace = harness.trace
    check_sequence(record, trace, True)
    fail = first(trace, lambda e: e["state"] == "fail")
    record.check("band fail", fail is not None and trace[-1]["band_fail"], trace[-1]["state"])
    if fail is not None:
        record.check("band fail keeps injection off and lock low",
                     all(trace[k]["state"] == "fail" and not trace[k]["inj_en"]
                         and not trace[k]["lock"] for k in range(fail, len(trace))))
    harness.write(cosim.STATUS, 4)
    await harness.run(3)
    record.check("band fail clears on a write of one", not harness.trace[-1]["band_fail"]
                 and harness.trace[-1]["state"] == "fail")
    if stop:
        record.check("and the write leaves reference lost set", harness.trace[-1]["reference_lost"])
    record.finish()


@cocotb.test()
async def dead_oscillator(dut):
    await failed_search(dut, Record("dead_oscillator"), model.typical(),
                        disturb=lambda k, count, ok: (0.0, False))


@cocotb.test()
async def oscillator_below_half_target(dut):
    parameters = model.typical()
    factor = 0.45 * 192 / mid_count(parameters, True, 250e6, 16)
    await failed_search(dut, Record("oscillator_below_half_target"), parameters,
                        disturb=lambda k, count, ok: (count * factor, ok))


@cocotb.test()
async def end_code_0(dut):
    await end_code(dut, Record("end_code_0"), 0, 0.3)


@cocotb.test()
async def end_code_31(dut):
    await end_code(dut, Record("end_code_31"), 31, 0.45)


async def end_code(dut, record, code, above_mid_lsb):
    parameters = placed(model.typical(), True, 250e6, code, above_mid_lsb)
    harness = await started(dut, parameters)
    await until_lock(harness, 1000)
    locked = check_sequence(record, harness.trace, True, release_s=harness.release_s)
    record.check(f"locked at code {code}", locked is not None
                 and harness.trace[locked]["band"] == code)
    record.finish()


@cocotb.test()
async def end_code_zero_slow_bottom(dut):
    """Code 0 is fast at mid-window but clamped low runs below half the target."""
    record = Record("end_code_zero_slow_bottom")

    # fine range four times wider, no fine current at the window bottom, smaller offset
    typical = model.typical()
    tuning = [4 * lsb for lsb in typical.tuning_lsb]

    # Halve the pump, because at the full current the fine gain of about ten times the
    # typical throws the loop out of phase_ok when injection starts.
    pump = {name: [current / 2 for current in getattr(typical, name)]
            for name in ("pump_up_a", "pump_dn_a", "pump_up_inj_a", "pump_dn_inj_a")}

    widened = dataclasses.replace(typical, offset_lsb=2.0, tuning_lsb=tuning, **pump)
    parameters = placed(widened, False, 250e6, 0, -0.5)
    target, floor = 144, 72
    mid = mid_count(parameters, False, 250e6, 0)
    bottom = 48 * parameters.frequency(0, parameters.window_low_v) / 4 / 250e6
    record.figures["code_0_mid_bottom"] = (round(mid, 1), round(bottom, 1))
    record.check("code 0 above the target at mid-window, below half of it at the bottom",
                 mid > target and bottom < floor, f"{mid:.1f} and {bottom:.1f}")

    harness = await started(dut, parameters, ratio16=False)
    await until_lock(harness, 1000)
    trace = harness.trace
    locked = check_sequence(record, trace, False, release_s=harness.release_s,
                            restart=harness.applied[-1] if harness.applied else None)
    end = record.figures.get("end_check")
    record.check("end-code count below half the target", end is not None and end[1] < floor,
                 end)
    record.check("locked at code 0", locked is not None and trace[locked]["band"] == 0)
    record.check("band fail stays low", not any(e.get("band_fail") for e in trace))
    record.finish()


@cocotb.test()
async def jittered_window_edges(dut):
    """div4 edges placed within 3 ps of the reference edges that open and close each window."""
    record = Record("jittered_window_edges")
    harness = await started(dut, model.typical(), jitter_s=3e-12, seed=5)
    await harness.run(1000, until=lambda entry: entry["state"] == "settle")
    await harness.run(24)
    harness.align_div4()
    await until_lock(harness, 100)
    locked = check_sequence(record, harness.trace, True, release_s=harness.release_s)
    if locked is not None:
        begin = len(harness.near_reference)
        await harness.run(32 * 12)
        trace = harness.trace
        check_locked_through(record, trace, locked, harness.index)
        reads = [trace[t + 4]["count"] for t in toggles(trace, locked)
                 if t + 4 < len(trace) and trace[t + 4]["lock"]]
        record.figures["lock_counts"] = sorted(set(reads))
        offsets = harness.near_reference[begin:]
        record.check("div4 edges within 6 ps of every reference edge in lock",
                     len(offsets) >= harness.index - locked - 1
                     and max(map(abs, offsets)) < 6e-12,
                     f"{len(offsets)} edges, {max(map(abs, offsets or [0])) * 1e12:.2f} ps")
        record.check("windows read one count off", any(c != 128 for c in reads), reads)
    record.finish()


class SteadyPlant:
    """An oscillator at a fixed frequency once the bias is on, always in phase."""

    def __init__(self, oscillator_cycles):
        self.oscillator_cycles = oscillator_cycles

    def cycle(self, outputs):
        running = outputs["bias_en"]
        return types.SimpleNamespace(oscillator_cycles=self.oscillator_cycles if running else 0.0,
                                     phase_ok=True, tphi_s=math.nan, error_s=math.nan,
                                     frequency_hz=math.nan, vctrl_v=math.nan)


@cocotb.test()
@cocotb.parametrize(ratio16=(True, False))
async def window_phase_sweep(dut, ratio16):
    """Lock windows of 8N + 1 counts at the band override, so that the free-running counter's
    phase at the window's start advances by 8N + 1 a window and takes each of its 1024 values
    once over 1024 windows. Every window must read 8N + 1."""
    n = 16 if ratio16 else 12
    record = Record(f"window_phase_sweep_n{n}")
    expected = 8 * n + 1
    control = (CTRL_16 if ratio16 else CTRL_12) | cosim.OVERRIDE
    harness = cosim.Harness(dut, SteadyPlant(4 * expected / 32), 250e6)
    await harness.start()
    await harness.run(3)
    harness.write(cosim.CTRL, control)
    await until_lock(harness, 400)
    trace = harness.trace
    locked = first(trace, lambda e: e["lock"])
    if not record.check("locks at the override band", locked is not None):
        record.finish()
        return
    await harness.run(32 * 1024 + 8)
    trace = harness.trace
    reads = [trace[t + 4] for t in toggles(trace, locked) if t + 4 < len(trace)][:1024]
    wrong = [(entry["cycle"], entry["count"]) for entry in reads if entry["count"] != expected]
    phases = {(entry["snapshot"] - expected) % 1024 for entry in reads}
    record.figures["windows"] = len(reads)
    record.figures["start_phases"] = len(phases)
    record.figures["wrong_counts"] = wrong[:8]
    record.check("1024 windows whose starts take every counter phase",
                 len(reads) == 1024 and len(phases) == 1024, (len(reads), len(phases)))
    record.check(f"every window reads {expected}", not wrong,
                 f"{len(wrong)} wrong, first {wrong[:4]}")
    check_locked_through(record, trace, locked, len(trace))
    record.finish()


async def locked_typical(dut, name, **options):
    """A typical start to lock at N = 16 and 250 MHz. Returns the case's record, the harness and
    the cycle of lock or None."""
    record = Record(name)
    harness = await started(dut, model.typical(), **options)
    await until_lock(harness, 1000)
    locked = check_sequence(record, harness.trace, True, release_s=harness.release_s)
    return record, harness, locked


@cocotb.test()
async def isolated_phase_ok_misses(dut):
    record, harness, locked = await locked_typical(dut, "isolated_phase_ok_misses")
    if locked is not None:
        begin = harness.index
        harness.disturb = lambda k, count, ok: (count, ok and (k - begin) % 6 != 0)
        await harness.run(192)
        harness.disturb = None
        await harness.run(8)
        check_locked_through(record, harness.trace, locked, harness.index,
                             "three misses in 16 keep lock")
    record.finish()


def outage(record, trace, begin, end):
    """Band and output frequency from trace[begin] to trace[end], lock excluded."""
    bands = sorted({trace[k]["band"] for k in range(begin, end)})
    frequencies = [trace[k]["frequency_hz"] for k in range(begin, end)
                   if trace[k]["frequency_hz"]]
    record.figures["outage_bands"] = bands
    record.figures["outage_clk_out_ghz"] = ([round(min(frequencies) / 1e9, 4),
                                             round(max(frequencies) / 1e9, 4)]
                                            if frequencies else None)
    record.check("no band search over the outage",
                 not any(trace[k]["state"] in ("search", "check") for k in range(begin, end)))
    return bands


def check_return_to_tracking(record, trace, dropped, band, label):
    """A loss of lock or a miss in qualification: tracking at once at the band in use."""
    entry = trace[dropped]
    return record.check(f"{label} returns to tracking at band {band} with injection off",
                        entry["state"] == "track" and entry["band"] == band
                        and not entry["inj_en"] and not entry["lock"],
                        f"{entry['state']}, band {entry['band']}, inj_en {entry['inj_en']}")


@cocotb.test()
async def phase_ok_burst(dut):
    record, harness, locked = await locked_typical(dut, "phase_ok_burst")
    if locked is not None:
        band = harness.trace[locked]["band"]
        begin = harness.index
        misses = {begin + 2, begin + 7, begin + 12, begin + 17}
        harness.disturb = lambda k, count, ok: (count, ok and k not in misses)
        await harness.run(24)
        harness.disturb = None
        trace = harness.trace
        dropped = first(trace, lambda e: not e["lock"], locked)
        record.check("four misses in 16 drop lock", dropped == begin + 17 + 3,
                     f"dropped at {dropped}, fourth miss at {begin + 17}")
        record.check("three misses kept it", dropped is None or dropped > begin + 12 + 3)
        record.check("loss of lock is sticky", trace[-1]["lock_lost"])
        if dropped is not None:
            check_return_to_tracking(record, trace, dropped, band, "loss of lock")
            await until_lock(harness, 1000)
            trace = harness.trace
            relocked = check_tracking_to_lock(record, trace, dropped, True, prefix="relock_")
            if record.check("lock again at the same band", relocked is not None
                            and trace[relocked]["band"] == band):
                cycles = relocked - dropped
                record.figures["relock_cycles"] = cycles
                record.figures["relock_us"] = round(cycles / 250e6 * 1e6, 4)
                record.rows["relock_burst_cycles"] = cycles
                outage(record, trace, dropped, relocked)
                record.check(f"relock within {RELOCK_LIMIT} cycles", cycles <= RELOCK_LIMIT,
                             cycles)
            harness.write(cosim.STATUS, 2)
            await harness.run(3)
            record.check("loss of lock clears on a write of one",
                         not harness.trace[-1]["lock_lost"] and harness.trace[-1]["lock"])
    record.finish()


@cocotb.test()
@cocotb.parametrize(counts=(2, 34))
async def count_high_in_lock(dut, counts):
    """One window counts high by counts div4 cycles. Two high is a loss of lock that the band
    in use can close; 34 high lies beyond the fine range of any band."""
    name = "count_miss_in_lock" if counts == 2 else "count_outside_reach_in_lock"
    record, harness, locked = await locked_typical(dut, name)
    if locked is not None:
        await harness.run(40)
        extra = harness.index + 10
        harness.disturb = lambda k, count, ok: (count + 4 * counts if k == extra else count, ok)
        await harness.run(80, until=lambda entry: not entry["lock"])
        harness.disturb = None
        await harness.run(30)
        trace = harness.trace
        dropped = first(trace, lambda e: not e["lock"], locked)
        window = [t for t in toggles(trace, locked) if t > extra][:1]
        record.figures["count"] = trace[window[0] + 4]["count"] if window else None
        record.check(f"a count {counts} high drops lock at its read-back with loss of lock",
                     dropped is not None and window and dropped == window[0] + 4
                     and trace[-1]["lock_lost"], f"dropped {dropped}, window closed {window}")
        if dropped is not None and counts == 2:
            check_return_to_tracking(record, trace, dropped, trace[locked]["band"],
                                     "a count off by two")
        elif dropped is not None:
            record.check("and runs the band search from code 16",
                         trace[dropped]["state"] == "bias" and trace[dropped]["band"] == 16
                         and first(trace, lambda e: e["state"] == "search",
                                   dropped) == dropped + 16, trace[dropped]["state"])
    record.finish()


@cocotb.test()
@cocotb.parametrize(counts=(2, 34))
async def count_high_in_qualification(dut, counts):
    """The first qualification window counts high by counts div4 cycles."""
    name = "count_miss_in_qualification" if counts == 2 else "count_outside_reach_in_qualification"
    record = Record(name)
    harness = await started(dut, model.typical())
    await harness.run(1000, until=lambda entry: entry["state"] == "qualify")
    extra = harness.index + 5
    harness.disturb = lambda k, count, ok: (count + 4 * counts if k == extra else count, ok)
    await harness.run(40)
    harness.disturb = None
    trace = harness.trace
    qualify = first(trace, lambda e: e["state"] == "qualify")
    record.check(f"no lock on a count {counts} high", not any(e["lock"] for e in trace),
                 trace[-1]["state"])
    back = first(trace, lambda e: e["state"] != "qualify", qualify)
    record.figures["count"] = trace[back]["count"] if back is not None else None
    record.check("the count's read-back ends qualification", back == qualify + 36, back)
    if back is not None and counts == 2:
        check_return_to_tracking(record, trace, back, trace[qualify]["band"], "the count")
    elif back is not None:
        record.check("and runs the band search from code 16",
                     trace[back]["state"] == "bias" and trace[back]["band"] == 16
                     and not trace[back]["lock_lost"], trace[back]["state"])
    record.finish()


@cocotb.test()
async def tracking_timeout(dut):
    """No phase_ok in the first tracking; it returns for the second."""
    record = Record("tracking_timeout")
    harness = await started(dut, model.typical())
    harness.disturb = lambda k, count, ok: (count, False)
    await harness.run(700, until=lambda entry: entry["state"] == "track")
    begin = harness.index - 1
    band = harness.trace[begin]["band"]
    await harness.run(TRACK_LIMIT + 10, until=lambda entry: entry["state"] != "track")
    harness.disturb = None
    trace = harness.trace
    end = harness.index - 1
    record.figures["timeout_cycles"] = end - begin
    record.check(f"tracking gives up after {TRACK_LIMIT} cycles", end - begin == TRACK_LIMIT,
                 end - begin)
    record.check("sets the sticky timeout bit and nothing else",
                 trace[end]["track_timeout"] and not trace[end - 1]["track_timeout"]
                 and not trace[end]["band_fail"] and not trace[end]["lock_lost"]
                 and not any(e["lock"] for e in trace))
    record.check("and runs the band search again from code 16",
                 trace[end]["state"] == "bias" and trace[end]["band"] == 16
                 and first(trace, lambda e: e["state"] == "search", end) is None)
    await until_lock(harness, 1000)
    trace = harness.trace
    search = first(trace, lambda e: e["state"] == "search", end)
    record.check("the search follows the 16-cycle bias wait",
                 search == end + 16, f"search at {search}, timeout at {end}")
    relocked = check_sequence(record, trace, True, start=end)
    record.figures["relock_after_timeout_cycles"] = (None if relocked is None
                                                     else relocked - end)
    record.check("and locks at the same band", relocked is not None
                 and trace[relocked]["band"] == band)
    record.check("the timeout bit stays set through the relock", trace[-1]["track_timeout"])
    harness.write(cosim.STATUS, 8)
    await harness.run(3)
    record.check("the timeout bit clears on a write of one",
                 not harness.trace[-1]["track_timeout"] and harness.trace[-1]["lock"])
    record.finish()


@cocotb.test()
async def ratio_write_in_lock(dut):
    record, harness, locked = await locked_typical(dut, "ratio_write_in_lock")
    if locked is not None:
        await harness.run(10)
        harness.write(cosim.CTRL, CTRL_12)
        await harness.run(3)
        trace = harness.trace
        restart = first(trace, lambda e: e["state"] == "bias", locked)
        record.check("ratio write restarts", restart is not None and not trace[-1]["lock"]
                     and not trace[-1]["ratio16"])
        changes = {key: first(trace, lambda e: e[key] != trace[locked][key], locked)
                   for key in ("ratio16", "lock", "inj_en")}
        record.figures["changed_at"] = changes
        record.check("ratio16 changes at the edge where lock and inj_en drop",
                     changes["ratio16"] is not None
                     and changes["ratio16"] == changes["lock"] == changes["inj_en"], changes)
        if restart is not None:
            written = trace[restart]["time_s"]
            await until_lock(harness, 1000)
            relocked = check_sequence(record, harness.trace, False, start=restart - 1)
            if relocked is not None:
                seconds = harness.trace[relocked]["time_s"] - written
                record.check("lock at N = 12 within 3 us of the write", seconds <= LOCK_LIMIT_S,
                             f"{seconds * 1e6:.3f} us")
    record.finish()


@cocotb.test()
async def band_override_in_lock(dut):
    record, harness, locked = await locked_typical(dut, "band_override_in_lock")
    if locked is not None:
        code = harness.trace[locked]["band"]
        parameters = model.typical()
        other = next(c for c in (code - 1, code + 1) if parameters.vctrl_for(c, 4e9) is not None)
        record.figures["override"] = other
        harness.write(cosim.BAND, other)
        await harness.run(40)
        check_locked_through(record, harness.trace, locked, harness.index,
                             "BAND write with the override off keeps lock")
        for step, write in enumerate([(cosim.CTRL, CTRL_16 | cosim.OVERRIDE),
                                      (cosim.BAND, code)]):
            begin = harness.index
            harness.write(*write)
            await harness.run(4)
            await until_lock(harness, 600)
            trace = harness.trace
            expected = other if step == 0 else code
            restart = first(trace, lambda e: e["state"] == "bias", begin)
            record.check(f"override write {step + 1} restarts with band {expected}",
                         restart is not None and restart <= begin + 3
                         and all(trace[k]["band"] == expected
                                 for k in range(restart, harness.index)))
            record.check(f"override write {step + 1} skips the search",
                         all(trace[k]["state"] != "search" for k in range(begin, harness.index)))
            record.check(f"override write {step + 1} locks", trace[-1]["lock"])
    record.finish()


@cocotb.test()
async def injection_disabled(dut):
    record = Record("injection_disabled")
    harness = await started(dut, model.typical(), control=cosim.ENABLE | cosim.RATIO16)
    await until_lock(harness, 1000)
    locked = check_sequence(record, harness.trace, True, inject=False,
                            release_s=harness.release_s)
    record.check("injection stays off", not any(e["inj_en"] for e in harness.trace))
    record.check("lock with the tracking loop alone", locked is not None)
    record.finish()


@cocotb.test()
async def restart_and_disable(dut):
    record, harness, locked = await locked_typical(dut, "restart_and_disable")
    if locked is not None:
        begin = harness.index
        harness.write(cosim.CTRL, CTRL_16 | cosim.RESTART)
        await harness.run(4)
        trace = harness.trace
        record.check("restart bit restarts", trace[-1]["state"] == "bias"
                     and not trace[-1]["lock"] and not trace[-1]["lock_lost"])
        await harness.run(30)
        harness.write(cosim.CTRL, 0)
        await harness.run(4)
        last = harness.trace[-1]
        record.check("enable low parks the core", last["state"] == "idle" and not last["bias_en"]
                     and not last["inj_en"] and not any(last[k] for k in
                                                        ("hold_low", "hold_mid", "hold_high")))
        harness.write(cosim.CTRL, CTRL_16)
        await harness.run(4)
        record.check("enable high starts again", harness.trace[-1]["state"] == "bias"
                     and harness.trace[-1]["bias_en"])
    record.finish()


async def in_search(dut, name):
    """A typical start up to its first probe. Returns the record, the harness and the probe's
    first cycle."""
    record = Record(name)
    harness = await started(dut, model.typical())
    await harness.run(400, until=lambda entry: entry["state"] == "search")
    return record, harness, harness.index - 1


@cocotb.test()
async def oscillator_stops_in_search(dut):
    """div4 stops between the second and third probes, after the second window closed."""
    record, harness, opening = await in_search(dut, "oscillator_stops_in_search")
    stop = opening + 52 + 48 + 2
    harness.disturb = lambda k, count, ok: (0.0 if k >= stop else count, ok)
    await harness.run(200, until=lambda entry: entry["state"] == "fail")
    trace = harness.trace
    fail = first(trace, lambda e: e["state"] == "fail")
    record.check("stopped div4 reads as a dead count at the third read-back",
                 fail == opening + 3 * 52 and trace[fail]["band_fail"], f"fail at {fail}")
    record.check("the second count was live and the snapshot stays at its window's close",
                 trace[opening + 2 * 52]["count"] >= 96
                 and trace[-1]["snapshot"] == trace[stop]["snapshot"],
                 (trace[opening + 2 * 52]["count"], trace[stop]["snapshot"],
                  trace[-1]["snapshot"]))
    record.finish()


@cocotb.test()
async def phase_ok_miss_in_qualification(dut):
    record = Record("phase_ok_miss_in_qualification")
    harness = await started(dut, model.typical())
    await harness.run(1000, until=lambda entry: entry["state"] == "qualify")
    miss = harness.index + 40
    harness.disturb = lambda k, count, ok: (count, ok and k != miss)
    await harness.run(60)
    harness.disturb = None
    trace = harness.trace
    back = first(trace, lambda e: e["state"] != "qualify", miss)
    band = trace[miss]["band"]
    record.check("one miss in qualification returns to tracking without lock",
                 back == miss + 3 and not any(e["lock"] for e in trace), back)
    if back is not None:
        check_return_to_tracking(record, trace, back, band, "the miss")
        await until_lock(harness, 1000)
        trace = harness.trace
        locked = check_tracking_to_lock(record, trace, back, True,
                                        release_s=harness.release_s, prefix="relock_")
        if record.check("lock at the same band", locked is not None
                        and trace[locked]["band"] == band):
            record.figures["relock_cycles"] = locked - back
            outage(record, trace, back, locked)
    record.finish()


@cocotb.test()
@cocotb.parametrize(ratio16=(True, False), change=((250e6, 250e6), (281.25e6, 250e6),
                                                   (250e6, 281.25e6)))
async def reference_stops_in_lock(dut, ratio16, change):
    """ref_clk held low for 2 us in lock with div4 running, then the reference returns at the
    same frequency or at the other end of its range."""
    n = 16 if ratio16 else 12
    before, after = change
    record = Record(f"reference_stops_in_lock_n{n}_{before / 1e6:g}_to_{after / 1e6:g}mhz")
    harness = await started(dut, model.typical(), ratio16, before)
    await until_lock(harness, 1000)
    locked = check_sequence(record, harness.trace, ratio16, release_s=harness.release_s,
                            restart=harness.applied[-1] if harness.applied else None)
    record.figures = {f"start_{key}": value for key, value in record.figures.items()}
    if locked is None:
        record.finish()
        return
    await harness.run(20)
    stop = round(2e-6 * after)
    # the edge of the next cycle to run is the last one before the stop
    last_edge = harness.edge_fs
    period = harness.period_fs
    seen = {"div4": []}

    async def watch():
        await FallingEdge(dut.lock)
        seen["fall_fs"] = get_sim_time("fs")

    async def div4_edges():
        while True:
            await RisingEdge(dut.div4)
            seen["div4"].append(get_sim_time("fs"))

    watcher = cocotb.start_soon(watch())
    counter = cocotb.start_soon(div4_edges())
    harness.stop_reference(stop, after)
    await harness.run(stop + 1)
    counter.cancel()
    trace = harness.trace
    returned = harness.index
    fell = seen.get("fall_fs")
    if not record.check("lock drops while the reference is stopped", fell is not None):
        watcher.cancel()
        record.finish()
        return
    drop = sum(last_edge < t <= fell for t in seen["div4"])
    record.figures["drop_div4_cycles"] = drop
    record.figures["drop_reference_cycles"] = round((fell - last_edge) / period, 2)
    record.rows["reference_lost_drop_div4"] = drop
    record.check(f"lock drops within {WATCHDOG_DROP_LIMIT} div4 cycles of the last reference edge",
                 drop is not None and 64 <= drop <= WATCHDOG_DROP_LIMIT, drop)
    record.check("lock stays low to the end of the stop",
                 not any(trace[k]["lock"] for k in range(returned - stop // 2, returned)))
    await harness.run(40)
    trace = harness.trace
    held = first(trace, lambda e: e["state"] == "bias", returned)
    record.check("the returning reference finds the sequencer held in bias, injection off, "
                 "with the search's first code", held is not None and held <= returned + 4
                 and not trace[held]["inj_en"] and trace[held]["hold_mid"]
                 and trace[held]["band"] == 16, held)
    record.check("reference lost and loss of lock set", trace[-1]["reference_lost"]
                 and trace[-1]["lock_lost"] and not trace[-1]["band_fail"]
                 and not trace[-1]["track_timeout"])
    await until_lock(harness, 1000)
    trace = harness.trace
    search = first(trace, lambda e: e["state"] == "search", held) if held else None
    record.check("the search starts again from code 16 after the bias wait",
                 search is not None and 16 <= search - held <= 24
                 and trace[search]["band"] == 16, f"bias {held}, search {search}")
    record.figures["bias_cycles_after_return"] = None if search is None else search - returned
    # the bias wait counts from the cycle where the watchdog has let go, checked above
    relocked = (check_sequence(record, trace, ratio16, start=held, restart=search - 17,
                               release_s=trace[returned]["time_s"]) if search else None)
    record.rows["reference_return_relock_us"] = record.figures.get("lock_time_us")
    if relocked is not None:
        record.figures["relock_cycles_after_return"] = relocked - returned
        record.figures["relock_band"] = trace[relocked]["band"]
        record.check("no tracking timeout on the way", not trace[relocked]["track_timeout"])
    harness.write(cosim.STATUS, 16 | 2)
    await harness.run(3)
    record.check("reference lost clears on a write of one", not harness.trace[-1]["reference_lost"]
                 and not harness.trace[-1]["lock_lost"])
    record.finish()


@cocotb.test()
async def reference_stops_in_search(dut):
    """ref_clk held low for 100 cycles in the third probe: the search starts again."""
    record, harness, opening = await in_search(dut, "reference_stops_in_search")
    await harness.run(2 * 52 + 20)
    stop = 100
    harness.stop_reference(stop)
    await harness.run(stop + 1)
    returned = harness.index
    await until_lock(harness, 1000)
    trace = harness.trace
    held = first(trace, lambda e: e["state"] == "bias", returned)
    record.check("the returning reference finds the sequencer held in bias",
                 held is not None and held <= returned + 4, held)
    search = first(trace, lambda e: e["state"] == "search", held) if held else None
    record.check("the search starts again from code 16 after the bias wait",
                 search is not None and 16 <= search - held <= 24
                 and trace[search]["band"] == 16, f"bias {held}, search {search}")
    record.figures["probes_before_stop"] = (returned - opening - stop - 1) // 52 + 1
    record.figures["bias_cycles_after_return"] = None if search is None else search - returned
    # the bias wait counts from the cycle where the watchdog has let go, checked above
    locked = (check_sequence(record, trace, True, start=held, restart=search - 17)
              if search else None)
    record.check("reference lost set, loss of lock not", trace[-1]["reference_lost"]
                 and not trace[-1]["lock_lost"] and locked is not None)
    record.finish()
