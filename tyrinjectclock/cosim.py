"""The control logic in Icarus, closed through cocotb around the sampled model."""

import heapq
import json
import math
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from tyrinjectclock import model

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/control.sv"]
CASE_ENV = "TYRINJECTCLOCK_COSIM_CASE"
CYCLE_LIMIT = 1500

# the model's matrix exponentials run many times slower with a threaded BLAS inside vvp
THREADS = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}

CTRL, BAND, STATUS, CODE = 0, 1, 2, 3
ENABLE, RATIO16, INJECT, OVERRIDE, RESTART = 1, 2, 4, 8, 16
# the sequencer's state codes; STATUS shows the three low bits, and the end-code check as search
STATES = ("idle", "bias", "search", "fail", "track", "settle", "qualify", "locked", "check")

FS = 1e-15
SAMPLE_FS = 1000
DIV4_DELAY = 0.3


class CosimError(RuntimeError):
    pass


def div4_edges(phase, oscillator_cycles):
    """div4 edges over one reference cycle, with the phase carried in div4 cycles.

    div4 is high while the fractional phase is below one half. Returns (fraction of the
    reference period, level) for each edge and the phase at the end of the cycle.
    """
    if not math.isfinite(oscillator_cycles) or oscillator_cycles < 0:
        raise CosimError(f"oscillator_cycles {oscillator_cycles!r} is not a count")
    rate = oscillator_cycles / 4
    end = phase + rate
    edges = []
    if rate > 0:
        half = math.floor(2 * phase) + 1
        while half / 2 <= end:
            edges.append(((half / 2 - phase) / rate, 1 if half % 2 == 0 else 0))
            half += 1
    return edges, end


def decode_status(word):
    return {"lock": word & 1, "lock_lost": (word >> 1) & 1, "band_fail": (word >> 2) & 1,
            "track_timeout": (word >> 3) & 1, "reference_lost": (word >> 4) & 1,
            "status_state": STATES[(word >> 5) & 7]}


STICKY = ("lock_lost", "band_fail", "track_timeout", "reference_lost")


def first_lock(trace, release_s):
    """Time from reset release to the first reference edge that shows lock, or None."""
    for entry in trace:
        if entry["time_s"] >= release_s and entry["lock"]:
            return entry["time_s"] - release_s, entry["cycle"]
    return None, None


class ModelPlant:
    """model.Loop driven by the logic's outputs, one reference cycle a call."""

    def __init__(self, loop):
        self.loop = loop

    def retune(self, f_ref):
        self.loop.period = 1.0 / f_ref

    def cycle(self, outputs):
        self.loop.ratio = 16 if outputs["ratio16"] else 12
        return self.loop.cycle(band=outputs["band"], inj_en=bool(outputs["inj_en"]),
                               bias_en=bool(outputs["bias_en"]),
                               hold_low=bool(outputs["hold_low"]),
                               hold_mid=bool(outputs["hold_mid"]),
                               hold_high=bool(outputs["hold_high"]))


class Harness:
    """Drives ref_clk, div4, phase_ok and the register bus of one control instance."""

    def __init__(self, dut, plant, f_ref, jitter_s=0.0, div4_delay_s=None, seed=1):
        self.dut = dut
        self.plant = plant
        self.period_fs = round(1 / (f_ref * FS))
        self.jitter_fs = jitter_s / FS
        delay = DIV4_DELAY / f_ref if div4_delay_s is None else div4_delay_s
        self.delay_fs = delay / FS
        if self.delay_fs < 4 * self.jitter_fs + SAMPLE_FS:
            raise CosimError("div4 delay too short for its jitter")
        self.random = np.random.default_rng(seed)
        self.phase = 0.0
        self.events = []
        self.sequence = 0
        self.now_fs = None
        self.origin_fs = None
        self.edge_fs = None
        self.index = 0
        self.trace = []
        self.writes = []
        self.release_s = None
        self.disturb = None
        self.aligning = False
        self.near_reference = []
        self.applied = []
        self.stopped = range(0)
        self.returning_f_ref = None

    def _push(self, when, name, value):
        heapq.heappush(self.events, (int(round(when)), self.sequence, name, value))
        self.sequence += 1

    async def _advance(self, until):
        while self.events and self.events[0][0] <= until:
            when = self.events[0][0]
            if when > self.now_fs:
                await Timer(when - self.now_fs, unit="step")
                self.now_fs = when
            while self.events and self.events[0][0] == when:
                _, _, name, value = heapq.heappop(self.events)
                getattr(self.dut, name).value = value
        if until > self.now_fs:
            await Timer(until - self.now_fs, unit="step")
            self.now_fs = until

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.div4.value = 0
        dut.rst_n.value = 1
        dut.phase_ok.value = 0
        dut.bus_addr.value = STATUS
        dut.bus_write.value = 0
        dut.bus_wdata.value = 0
        await Timer(self.period_fs // 2, unit="step")
        if get_sim_time("step") != round(get_sim_time("fs")):
            raise CosimError("the simulation precision must be 1 fs")
        dut.rst_n.value = 0
        await Timer(self.period_fs // 2, unit="step")
        self.now_fs = get_sim_time("step")
        self.origin_fs = self.now_fs + self.period_fs
        self.edge_fs = self.origin_fs
        self._push(self.origin_fs, "ref_clk", 1)
        for _ in range(reset_cycles):
            await self.cycle()
        release = self.edge_fs - self.period_fs + self.period_fs // 2
        self._push(release, "rst_n", 1)
        self.release_s = release * FS

    def write(self, address, data):
        self.writes.append((address, data))

    def stop_reference(self, cycles, f_ref=None):
        """Holds ref_clk low for the next cycles reference periods while div4 runs on.

        The model runs on meanwhile with injection off and vctrl clamped at the bottom of the
        window, where the detector, left in its DN state by a divided edge with no reference
        edge after it, drives the filter. No bus write is made while the reference is stopped.
        With f_ref the reference returns at that frequency, and the stopped periods take its
        period too.
        """
        self.stopped = range(self.index + 1, self.index + 1 + cycles)
        self.returning_f_ref = f_ref

    def align_div4(self):
        """From the next cycle on, delay div4 so that its rising edges fall on reference edges.

        Pending div4 edges are dropped, so this must only be called while no count window is open.
        """
        self.aligning = True

    def _align(self, edges):
        rising = [fraction for fraction, level in edges if level == 1]
        if len(rising) < 2:
            raise CosimError("div4 too slow to align")
        spacing = (rising[1] - rising[0]) * self.period_fs
        least = 4 * self.jitter_fs + SAMPLE_FS
        delay = (-rising[0] * self.period_fs) % spacing
        while delay < least:
            delay += spacing
        self.delay_fs = delay
        self.events = [event for event in self.events if event[2] != "div4"]
        heapq.heapify(self.events)
        self.aligning = False

    def outputs(self):
        dut = self.dut
        return {"band": int(dut.band.value), "ratio16": int(dut.ratio16.value),
                "inj_en": int(dut.inj_en.value), "bias_en": int(dut.bias_en.value),
                "hold_low": int(dut.hold_low.value), "hold_mid": int(dut.hold_mid.value),
                "hold_high": int(dut.hold_high.value), "lock": int(dut.lock.value)}

    def _retune(self, f_ref):
        self.period_fs = round(1 / (f_ref * FS))
        self.plant.retune(f_ref)

    async def cycle(self):
        if self.index == self.stopped.start and self.returning_f_ref is not None:
            self._retune(self.returning_f_ref)
        edge = self.edge_fs
        # the count and snapshot that the sequencer reads at this edge
        await self._advance(edge - SAMPLE_FS)
        window_count = int(self.dut.window_count.value)
        snapshot = int(self.dut.snapshot.value)
        await self._advance(edge + SAMPLE_FS)
        outputs = self.outputs()
        writing = int(self.dut.bus_write.value)
        status = decode_status(int(self.dut.bus_rdata.value)) if not writing else None
        stopped = self.index in self.stopped
        if stopped:
            sample = self.plant.cycle({**outputs, "inj_en": 0, "hold_low": 1, "hold_mid": 0,
                                       "hold_high": 0})
        else:
            sample = self.plant.cycle(outputs)
        count = float(sample.oscillator_cycles)
        phase_ok = bool(sample.phase_ok)
        if self.disturb is not None:
            count, phase_ok = self.disturb(self.index, count, phase_ok)

        # div4 edges of this cycle, delayed and jittered
        edges, self.phase = div4_edges(self.phase, count)
        if self.aligning:
            self._align(edges)
        for fraction, level in edges:
            shake = self.random.uniform(-1, 1) * self.jitter_fs if self.jitter_fs else 0.0
            when = edge + fraction * self.period_fs + self.delay_fs + shake
            offset = (when - edge + self.period_fs / 2) % self.period_fs - self.period_fs / 2
            if level == 1 and abs(offset) < 10 * SAMPLE_FS:
                self.near_reference.append(offset * FS)
            self._push(when, "div4", level)

        # reference, phase_ok and bus for the next edge
        self._push(edge + self.period_fs // 2, "ref_clk", 0)
        if self.index + 1 not in self.stopped:
            self._push(edge + self.period_fs, "ref_clk", 1)
        self._push(edge + self.period_fs + self.period_fs // 8, "phase_ok", int(phase_ok))
        if writing:
            self._push(edge + self.period_fs // 4, "bus_write", 0)
            self._push(edge + self.period_fs // 4, "bus_addr", STATUS)
        elif self.writes and self.index + 1 not in self.stopped:
            address, data = self.writes.pop(0)
            self._push(edge + self.period_fs // 4, "bus_addr", address)
            self._push(edge + self.period_fs // 4, "bus_wdata", data)
            self._push(edge + self.period_fs // 4, "bus_write", 1)
            self.applied.append(self.index + 1)

        state = int(self.dut.state.value)
        entry = {"cycle": self.index, "time_s": edge * FS, **outputs,
                 "state": STATES[state] if state < len(STATES) else f"state{state}",
                 "reference_stopped": stopped, "oscillator_cycles": count, "phase_ok": phase_ok,
                 "tphi_s": _number(sample.tphi_s), "error_s": _number(sample.error_s),
                 "frequency_hz": _number(sample.frequency_hz),
                 "vctrl_v": _number(sample.vctrl_v), "mark": int(self.dut.mark.value),
                 "count": window_count, "snapshot": snapshot}
        if status is None and self.trace:
            status = {key: self.trace[-1][key] for key in STICKY + ("status_state",)}
        entry.update(status or {})
        self.trace.append(entry)
        self.index += 1
        self.edge_fs += self.period_fs
        return entry

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            entry = await self.cycle()
            if until is not None and until(entry):
                return entry
        return None


def _number(value):
    value = float(value)
    return value if math.isfinite(value) else None


def build(folder):
    from cocotb_tools.runner import get_runner
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="control", build_dir=folder / "sim_build",
                     timescale=("1ps", "1fs"), always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise CosimError(f"Icarus build failed ({error}), see {folder / 'build.log'}") from None
    return runner


def run(runner, folder, module, testcase=None, environment=None, log="test.log"):
    """Runs cocotb tests and returns {name: passed} from the results file."""
    folder = pathlib.Path(folder).resolve()
    results = folder / "results.xml"
    results.unlink(missing_ok=True)
    try:
        runner.test(test_module=module, hdl_toplevel="control", testcase=testcase,
                    build_dir=folder / "sim_build", test_dir=folder, results_xml=str(results),
                    extra_env={**THREADS, **(environment or {})}, log_file=folder / log, seed=1)
    except (RuntimeError, SystemExit) as error:
        raise CosimError(f"cocotb run failed ({error}), see {folder / log}") from None
    return read_results(results)


def read_results(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CosimError(f"cocotb results {path}: {error}") from None
    outcome = {}
    for case in tree.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed and case.find("skipped") is None
    if not outcome:
        raise CosimError(f"cocotb results {path}: no test cases")
    return outcome


def lock_time(parameters, ratio16, f_ref, folder, start_error=0.0):
    """Reset release to lock of the logic closed around model.Loop, from one Icarus run."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case = folder / "case.json"
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    parameters.save(folder / "parameters.json")
    case.write_text(json.dumps({"parameters": str(folder / "parameters.json"),
                                "ratio16": bool(ratio16), "f_ref": float(f_ref),
                                "start_error": float(start_error), "limit": CYCLE_LIMIT,
                                "result": str(result)}))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = build(folder)
    outcome = run(runner, folder, "tyrinjectclock.cosim", testcase="lock_time_case",
                  environment={CASE_ENV: str(case)})
    if not outcome.get("lock_time_case"):
        raise CosimError(f"lock_time_case crashed, see {folder / 'test.log'}")
    try:
        return json.loads(result.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CosimError(f"{result}: {error}") from None


@cocotb.test()
async def lock_time_case(dut):
    case = json.loads(pathlib.Path(os.environ[CASE_ENV]).read_text())
    parameters = model.Parameters.load(case["parameters"])
    loop = model.Loop(parameters, ratio16=case["ratio16"], f_ref=case["f_ref"],
                      start_error=case["start_error"], seed=1)
    harness = Harness(dut, ModelPlant(loop), case["f_ref"])
    await harness.start()
    if not case["ratio16"]:
        await harness.run(3)
        harness.write(CTRL, ENABLE | INJECT)
    await harness.run(case["limit"], until=lambda entry: entry["lock"])
    seconds, cycle = first_lock(harness.trace, harness.release_s)
    last = harness.trace[-1]
    summary = {"lock_time_s": seconds,
               "cycles": None if cycle is None else
               round((harness.trace[cycle]["time_s"] - harness.release_s) * case["f_ref"]),
               "limit_cycles": case["limit"], "code": last["band"],
               "band_fail": bool(last["band_fail"]), "state": last["state"],
               "trace": [{key: entry[key] for key in
                          ("cycle", "state", "band", "inj_en", "tphi_s", "error_s", "vctrl_v",
                           "lock", "phase_ok")}
                         for entry in harness.trace]}
    pathlib.Path(case["result"]).write_text(json.dumps(summary))
