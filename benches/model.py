"""Model bench: every block measured at the corner, the sampled model fitted, and its loops run."""

import dataclasses
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import blocks, model, ngspice, noise  # noqa: E402

RATIOS = (16, 12)
REFERENCES = (250e6, 281.25e6)
F_REF = 250e6
START = 60e-12
SETTLE_CYCLES = 600
ENABLE_CYCLES = 200
SETTLED_WITHIN = 1e-12
DRIFT_TEMPERATURES = (-40.0, 125.0)
DRIFT_SPAN = 3
WRITE = "TYRINJECTCLOCK_WRITE_CASES"
SEED_CYCLES = 300
MORE_CYCLES = 100
MOST_CYCLES = 1200
DJ_CYCLES = 8
NEAR_TOP = 0.025
OFFSET_BUDGET = 2e-12


def run_line(corner, what):
    print(f"run: model at {corner['name']}, {what}")


def print_parameters(parameters, figures):
    table = figures.get("tuning_table", {})
    for (code, control), value in sorted(table.items()):
        law = parameters.frequency(code, control)
        print(f"tuning code {code:2d} vctrl {control:.4f} measured_ghz {value / 1e9:.4f} "
              f"law_ghz {law / 1e9:.4f}")
    print(f"osc_charge_time_ns = {parameters.charge_time_s * 1e9:.5f}")
    print(f"osc_latch_delay_ps = {parameters.latch_delay_s * 1e12:.3f}")
    print(f"osc_offset_lsb = {parameters.offset_lsb:.4f}")
    for control, current in zip(parameters.tuning_v, parameters.tuning_lsb):
        print(f"vtoi vctrl {control:.4f} current_lsb {current:.4f}")
    print(f"osc_fit_residual_pct = {parameters.tuning_residual_pct:.4f}")
    for tphi, delay in zip(parameters.injection_tphi_s, parameters.injection_delay_s):
        print(f"injection t_phi_ps {tphi * 1e12:8.2f} D_ps {delay * 1e12:8.3f}")
    print(f"injection_period_ps = {parameters.injection_period_s * 1e12:.3f}")
    print(f"pulse_width_ps = {parameters.pulse_width_s * 1e12:.3f}")
    zero = figures.get("zero", {})
    if zero:
        print(f"divided_path_ps = {zero['divided_path_s'] * 1e12:.3f}")
        print(f"replica_path_ps = {zero['replica_s'] * 1e12:.3f}")
    print(f"detector_zero_tphi_ps = {parameters.detector_zero_tphi_s * 1e12:.3f}")
    print(f"phase_ok_early_ps = {parameters.phase_ok_early_s * 1e12:.1f}")
    print(f"phase_ok_late_ps = {parameters.phase_ok_late_s * 1e12:.1f}")
    print(f"reset_pulse_ps = {parameters.reset_pulse_s * 1e12:.3f}")
    for index, control in enumerate(parameters.pump_v):
        print(f"pump vctrl {control:.3f} up_ua {parameters.pump_up_a[index] * 1e6:.3f} "
              f"dn_ua {parameters.pump_dn_a[index] * 1e6:.3f} "
              f"up_inj_ua {parameters.pump_up_inj_a[index] * 1e6:.3f} "
              f"dn_inj_ua {parameters.pump_dn_inj_a[index] * 1e6:.3f}")
    balance = figures.get("balance", {})
    for skew, charge in zip(balance.get("skews_ps", []), balance.get("charges_c", [])):
        print(f"balance skew_ps {skew:6.2f} charge_fc {charge * 1e15:8.4f}")
    if balance:
        print(f"balance_zero_ps = {balance['zero_s'] * 1e12:.3f}")
    print(f"detector_offset_ps = {parameters.detector_offset_s * 1e12:.3f}")
    print(f"filter_r_kohm = {parameters.filter_r_ohm / 1e3:.4f}")
    print(f"filter_c1_pf = {parameters.filter_c1_f * 1e12:.4f}")
    print(f"filter_c2_pf = {parameters.filter_c2_f * 1e12:.4f}")
    print(f"clamp_kohm = {1e-3 / parameters.clamp_siemens:.4f}")
    print(f"window_low_v = {parameters.window_low_v:.4f}")
    print(f"window_mid_v = {parameters.window_mid_v:.4f}")
    print(f"window_high_v = {parameters.window_high_v:.4f}")
    print(f"bias_start_ns = {parameters.bias_start_s * 1e9:.3f}")


def lock_times(corner, parameters):
    """Reset release to lock detect with the logic closed around the model, every case.

    A case that does not lock within the run counts as the run's length, a lower bound, so the
    row fails; missed counts those cases.
    """
    from tyrinjectclock import cosim

    worst, missed = 0.0, 0
    where = ngspice.folder()
    for ratio in RATIOS:
        for f_ref in REFERENCES:
            folder = where / f"cosim_n{ratio}_{f_ref / 1e6:g}"
            result = cosim.lock_time(parameters, ratio == 16, f_ref, folder)
            seconds = result.get("lock_time_s")
            search = model.search_band(parameters, ratio == 16, f_ref)
            if seconds is None:
                missed += 1
                seconds = result["limit_cycles"] / f_ref
                print(f"lock N {ratio} f_ref_mhz {f_ref / 1e6:g} code {result['code']} "
                      f"model_search_code {search} no lock within {result['limit_cycles']} "
                      f"cycles (state {result['state']}, band fail {int(result['band_fail'])})")
            else:
                print(f"lock N {ratio} f_ref_mhz {f_ref / 1e6:g} code {result['code']} "
                      f"model_search_code {search} cycles {result['cycles']} "
                      f"time_us {seconds * 1e6:.4f}")
            worst = max(worst, seconds)
    return worst, missed


def settle_index(values, within):
    """First index from which every later value stays within of the last one."""
    values = np.asarray(values)
    outside = np.abs(values - values[-1]) > within
    return int(np.max(np.nonzero(outside)[0]) + 1) if outside.any() else 0


def enable_transient(parameters, band):
    """Tracking with injection off to its settled point, then injection on (design review R2)."""
    loop, band, _ = model.settle(parameters, True, F_REF, False, band)
    samples = [loop.cycle(band, True, True, False, False, False) for _ in range(ENABLE_CYCLES)]
    tphi = [sample.tphi_s for sample in samples]
    return min(tphi), settle_index(tphi, SETTLED_WITHIN), samples


def start_from(parameters, band, vctrl, error):
    """Lowest t_phi from a start with the divided edge error late, injection and loop on."""
    loop = model.Loop(parameters, True, F_REF, start_error=error, vctrl=vctrl, bias_up=True)
    samples = [loop.cycle(band, True, True, False, False, False) for _ in range(SETTLE_CYCLES)]
    locked = model.settled(samples) and abs(samples[-1].error_s) < parameters.phase_ok_late_s
    return min(sample.tphi_s for sample in samples), locked, samples


def fine_left(parameters, band, target, upward):
    """Share of the band's fine range left on the side the drift needs, at the target."""
    low = parameters.frequency(band, parameters.window_low_v)
    high = parameters.frequency(band, parameters.window_high_v)
    share = (high - target) if upward else (target - low)
    return share / (high - low)


def drift(corner, parameters, near):
    """Code picked from the tuning at one end of the temperature range, locked at the other.

    Each end's law is fitted to the window points of codes around near, the code the search
    picks at the corner's own temperature, which covers the few codes that temperature moves the
    choice by. Outside the window the V-to-I current is held at its end values.
    """
    where = ngspice.folder()
    paths = blocks.tuning.paths(where, blocks.KIT)
    codes = tuple(sorted({max(near - DRIFT_SPAN, 0), near, min(near + DRIFT_SPAN, 31)}))
    fitted = {}
    for temp in DRIFT_TEMPERATURES:
        table, _ = blocks.tune(corner, paths, codes, fine_code=near, temp=temp,
                               name=f"drift{temp:g}", fine=())
        fitted[temp] = blocks.fit_tuning(table, parameters)
        print(f"drift tuning at {temp:g} C, codes {' '.join(map(str, codes))}: fit residual "
              f"{fitted[temp].tuning_residual_pct:.3f}%")
    cold, hot = fitted[DRIFT_TEMPERATURES[0]], fitted[DRIFT_TEMPERATURES[1]]
    target = 16 * F_REF
    results = {}
    for name, picked, other in (("cold", cold, hot), ("hot", hot, cold)):
        code = model.search_band(picked, True, F_REF)
        if not codes[0] <= code <= codes[-1]:
            raise ngspice.SimulationError(f"drift: code {code} picked at the {name} end lies "
                                          f"outside the fitted codes {codes}")
        upward = other.frequency(code, other.window_mid_v) < picked.frequency(
            code, picked.window_mid_v)
        share = fine_left(other, code, target, upward)
        point = model.lock_point(other, True, F_REF, band=code)
        inside = other.window_low_v <= point["vctrl_v"] <= other.window_high_v
        locked = point["settled"] and inside and abs(point["error_s"]) < other.phase_ok_late_s
        print(f"drift picked at {name} code {code}, locked at the other end: vctrl "
              f"{point['vctrl_v']:.4f} V, error {point['error_s'] * 1e12:.2f} ps, "
              f"fine range left {100 * share:.1f}% {'upward' if upward else 'downward'}, "
              f"{'locks' if locked else 'does not lock'}")
        results[name] = (share, locked)
    return results


def seeded(parameters, nominal_zero, detector, nominal_pump, pump):
    """The parameters with a seed's detector-zero offset and its pump currents, each current
    scaled by the seed's copy against the nominal copy of the mismatch run."""
    def scaled(measured, label):
        return [value * seed / plain for value, seed, plain in
                zip(measured, pump[label], nominal_pump[label])]

    return dataclasses.replace(
        parameters,
        detector_zero_tphi_s=parameters.detector_zero_tphi_s + detector["zero_s"] - nominal_zero,
        pump_up_a=scaled(parameters.pump_up_a, "up0"),
        pump_dn_a=scaled(parameters.pump_dn_a, "dn0"),
        pump_up_inj_a=scaled(parameters.pump_up_inj_a, "up1"),
        pump_dn_inj_a=scaled(parameters.pump_dn_inj_a, "dn1"))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def mismatch_runs(corner, parameters, point, foot):
    """Detector paths and charge pump with 20 seeds, and the model's lock point with each."""
    from tyrinjectclock import mismatch

    paths = blocks.tuning.paths(ngspice.folder(), blocks.KIT)
    seeds = blocks.SEEDS
    tags = blocks.copy_tags(seeds)
    sigma = f"sigma {mismatch.SIGMA * 1e3:g} mV/sqrt(nfin), seeds {seeds[0]} to {seeds[-1]}"

    detector = blocks.paths_mismatch(corner, paths, seeds)
    nominal = detector["nominal"]
    run_line(corner, f"detector paths, a nominal copy and 20 threshold-mismatch copies in one "
                     f"transient ({sigma}), no oscillator, schematic")
    print(f"paths_nominal_zero_ps = {nominal['zero_s'] * 1e12:.3f}")
    lock_offsets, replica_offsets, missing = [], [], []
    for seed, tag in zip(seeds, tags[1:]):
        if "missing" in detector[tag]:
            missing.append(seed)
            print(f"seed {seed}: no {detector[tag]['missing']} edge, so the detector sees no "
                  f"edge on that side in this cycle")
            continue
        lock_offsets.append(detector[tag]["zero_s"] - nominal["zero_s"])
        replica_offsets.append(detector[tag]["replica_s"] - nominal["replica_s"])
        print(f"seed {seed} lock-point offset {lock_offsets[-1] * 1e12:+.3f} ps, replica-path "
              f"offset {replica_offsets[-1] * 1e12:+.3f} ps")
    print(f"lock_offset_max_ps = {max(abs(v) for v in lock_offsets) * 1e12:.3f}")
    print(f"replica_offset_max_ps = {max(abs(v) for v in replica_offsets) * 1e12:.3f}")
    print(f"paths_seeds_missing = {len(missing)}")

    pump = blocks.pump_mismatch(corner, paths, seeds)
    run_line(corner, f"charge pump at dc, a nominal copy and 20 threshold-mismatch copies in one "
                     f"run a drive state, each with a {blocks.PUMP_BIAS * 1e6:g} uA bench bias "
                     f"({sigma}), started from the nominal copy's operating point, schematic")
    # a copy that found no operating point in a drive state is reported and left out, and the
    # worst figures over the seeds are then not given over the rest (design review K4)
    failed = pump["failed"]
    for tag, states in failed.items():
        first = next(iter(states.values()))
        print(f"pump copy {tag}: no operating point in {' '.join(sorted(states))} ({first})")
    print(f"pump_copies_failed = {len(failed)}")
    pumping = ("up0", "dn0", "up1", "dn1")
    pumped = [tag for tag in tags if all(label in pump[tag] for label in pumping)]
    reset = parameters.reset_pulse_s
    offsets = {0: [], 1: []}
    for seed, tag in zip(seeds, tags[1:]):
        if tag not in pumped:
            print(f"seed {seed} pump offset: not measured, no operating point")
            continue
        words = []
        for inj in (0, 1):
            values = [model.static_offset(up, dn, reset) for up, dn in
                      zip(pump[tag][f"up{inj}"], pump[tag][f"dn{inj}"])]
            offsets[inj] += values
            words.append(f"injection {'on' if inj else 'off'} "
                         + " ".join(f"{v * 1e12:+.2f}" for v in values))
        print(f"seed {seed} pump offset ps at vctrl "
              f"{' '.join(f'{v:g}' for v in pump['volts'])}: {', '.join(words)}")
    if offsets[0] and not failed:
        worst = max(abs(v) for v in offsets[0] + offsets[1])
        print(f"pump_offset_off_max_ps = {max(abs(v) for v in offsets[0]) * 1e12:.3f}")
        print(f"pump_offset_on_max_ps = {max(abs(v) for v in offsets[1]) * 1e12:.3f}")
        print(f"pump offset: worst {worst * 1e12:.2f} ps against the plan's "
              f"{OFFSET_BUDGET * 1e12:g} ps static-offset budget "
              f"({'inside' if worst <= OFFSET_BUDGET else 'outside'})")
    else:
        print(f"pump offset: no worst figure, {len(failed)} copies found no operating point")

    sweep = np.array(pump["sweep"])
    ends = [int(np.argmin(np.abs(sweep - v))) for v in (pump["volts"][0], pump["volts"][-1])]
    top = np.abs(sweep - parameters.window_high_v) <= NEAR_TOP + 1e-9
    ends_error, sink, top_error, top_cold = [], [], [], []
    for tag in tags[1:]:
        if "dummy" not in pump[tag]:
            continue
        dummy, cold = np.array(pump[tag]["dummy"]), np.array(pump[tag]["dummy_cold"])
        ends_error.append(np.max(np.abs(dummy[ends])))
        sink.append(min(pump[tag]["sink"][index] for index in ends))
        top_error.append(np.max(np.abs(dummy[top])))
        top_cold.append(np.max(np.abs(cold[top])))
    run_line(corner, "the dummy state's run, injection on, both sources steered to the dummy node, "
                     f"vctrl {sweep[0]:g} to {sweep[-1]:g} V at {corner['temp']:g} C and at "
                     f"{blocks.COLD:g} C")
    if len(sink) == len(seeds):
        print(f"dummy_error_ends_max_mv = {max(ends_error) * 1e3:.2f}")
        print(f"dummy_sink_min_ua = {min(sink) * 1e6:.2f}")
        print(f"dummy_error_top_max_mv = {max(top_error) * 1e3:.2f}")
        print(f"dummy_error_top_cold_max_mv = {max(top_cold) * 1e3:.2f}")
    else:
        print(f"dummy node: no worst figure, {len(seeds) - len(sink)} seeds found no operating "
              f"point in the dummy state")
    # a copy run alone is named after its state's run, with the copy's tag after it
    pump_cpu = sum(seconds for name, seconds in ngspice.CPU_SECONDS.items()
                   if name.startswith(blocks.PUMP_RUNS))
    spice = ngspice.CPU_SECONDS.get("paths", 0.0) + pump_cpu

    before = cpu_seconds()
    dj = model.deterministic_jitter(point["loop"], point["band"], DJ_CYCLES)
    run_line(corner, f"sampled model, TIE of the oscillator edges over {DJ_CYCLES} reference "
                     f"cycles in lock, nominal parameters")
    print(f"dj_model_pp_ps = {dj * 1e12:.3f}")
    results, unpumped = [], []
    for seed, tag in zip(seeds, tags[1:]):
        if seed in missing:
            continue
        if tag not in pumped or "nominal" not in pumped:
            unpumped.append(seed)
            continue
        changed = seeded(parameters, nominal["zero_s"], detector[tag], pump["nominal"], pump[tag])
        found = model.lock_point(changed, True, F_REF, band=point["band"], cycles=SEED_CYCLES,
                                 start=point["loop"])
        cycles = SEED_CYCLES
        while not found["settled"] and cycles < MOST_CYCLES:
            found = model.lock_point(changed, True, F_REF, band=point["band"],
                                     cycles=MORE_CYCLES, start=found["loop"])
            cycles += MORE_CYCLES
        found["dj_s"] = model.deterministic_jitter(found["loop"], found["band"], DJ_CYCLES)
        found["parameters"] = changed
        results.append(found)
        print(f"seed {seed} lock: t_phi {found['tphi_s'] * 1e12:.2f} ps, slope "
              f"{found['slope']:.3f}, foot distance {(found['tphi_s'] - foot) * 1e12:.2f} ps, "
              f"dj {found['dj_s'] * 1e12:.2f} ps, settled {int(found['settled'])} after "
              f"{cycles} cycles")
    run_line(corner, f"sampled model with each seed's detector-zero offset and pump currents, "
                     f"from the nominal lock until settled ({SEED_CYCLES} to {MOST_CYCLES} "
                     f"cycles)")
    locked = [seed for seed in seeds if seed not in missing and seed not in unpumped]
    if results:
        worst = max(range(len(results)), key=lambda index: results[index]["dj_s"])
        check = model.lock_point(results[worst]["parameters"], True, F_REF, band=point["band"])
        check_dj = model.deterministic_jitter(check["loop"], check["band"], DJ_CYCLES)
        moved = check["tphi_s"] - results[worst]["tphi_s"]
        print(f"seed {locked[worst]} from the analytic start over {SETTLE_CYCLES} cycles: t_phi "
              f"{check['tphi_s'] * 1e12:.2f} ps ({moved * 1e12:+.3f}), dj {check_dj * 1e12:.2f} "
              f"ps ({(check_dj - results[worst]['dj_s']) * 1e12:+.3f})")
        print(f"mismatch_settled = {int(all(found['settled'] for found in results))}")
    # a seed whose detector paths drop an edge, or whose pump found no operating point, has no
    # lock point, so the worst figures over the seeds are left out rather than given over the rest
    if not results:
        print(f"no seed has a lock point: detector paths without an edge "
              f"{' '.join(map(str, missing)) or 'none'}, pump without an operating point "
              f"{' '.join(map(str, unpumped)) or 'none'}")
    else:
        worst_dj = max(found["dj_s"] for found in results)
        nearest = min(found["tphi_s"] - foot for found in results)
        flattest = min(found["slope"] for found in results)
        if missing or unpumped:
            print(f"over the {len(results)} seeds that lock: deterministic jitter "
                  f"{worst_dj * 1e12:.3f} ps, foot distance {nearest * 1e12:.2f} ps, slope "
                  f"{flattest:.4f}; seeds {' '.join(map(str, missing + unpumped))} have no "
                  f"lock point")
        else:
            print(f"dj_mismatch_pp_ps = {worst_dj * 1e12:.3f}")
            print(f"foot_distance_min_ps = {nearest * 1e12:.2f}")
            print(f"slope_mismatch_min = {flattest:.4f}")
    print(f"mismatch cpu: detector paths {ngspice.CPU_SECONDS.get('paths', 0):.1f} s, pump "
          f"{pump_cpu:.1f} s, model "
          f"{cpu_seconds() - before:.1f} s")
    print(f"mismatch_cpu_s = {spice + cpu_seconds() - before:.1f}")


def main():
    corner = ngspice.corner()
    parameters, figures = blocks.measure_with_figures(corner)
    parameters.generated_by = (f"benches/model.py (model bench at {corner['name']}, "
                               f"{corner['temp']:g} C, schematic) through "
                               f"{parameters.generated_by}")
    run_line(corner, f"block measurements at {corner['temp']:g} C (schematic), law fitted to "
                     f"{len(figures.get('tuning_table', {}))} tuning points")
    print_parameters(parameters, figures)
    if os.environ.get(WRITE):
        path = ROOT / f"tests/cases/model_{corner['name']}.json"
        path.parent.mkdir(exist_ok=True)
        parameters.save(path)
        print(f"parameters written to {path.relative_to(ROOT)}")
    parameters.save(ngspice.folder() / f"model_{corner['name']}.json")

    # lock point, N = 16 at 250 MHz
    point = model.lock_point(parameters, True, F_REF)
    if not point["settled"]:
        raise ngspice.SimulationError("the model does not settle into injection lock")
    foot = blocks.foot(parameters.injection_tphi_s, parameters.injection_delay_s,
                       lock=point["tphi_s"])
    run_line(corner, f"sampled model from these blocks, N = 16, {F_REF / 1e6:g} MHz, code "
                     f"{point['band']}, {SETTLE_CYCLES} cycles into injection lock")
    print(f"lock_code = {point['band']}")
    print(f"lock_vctrl = {point['vctrl_v']:.4f}")
    print(f"delta_ps = {point['detuning_s'] * 1e12:.3f}")
    print(f"tphi_lock_ps = {point['tphi_s'] * 1e12:.3f}")
    print(f"error_lock_ps = {point['error_s'] * 1e12:.3f}")
    print(f"slope_lock = {point['slope']:.4f}")
    print(f"foot_ps = {foot * 1e12:.2f}")
    print(f"foot_distance_ps = {(point['tphi_s'] - foot) * 1e12:.2f}")

    mismatch_runs(corner, parameters, point, foot)

    lowest, cycles, _ = enable_transient(parameters, point["band"])
    run_line(corner, "sampled model, tracking settled with injection off, then injection on")
    print(f"enable_tphi_min_ps = {lowest * 1e12:.2f}")
    print(f"enable_settle_cycles = {cycles}")

    for sign, name in ((1, "late"), (-1, "early")):
        lowest, locked, samples = start_from(parameters, point["band"], point["vctrl_v"],
                                             sign * START)
        run_line(corner, f"sampled model from the lock code and vctrl, divided edge "
                         f"{START * 1e12:g} ps {name}")
        print(f"start_{name}_tphi_min_ps = {lowest * 1e12:.2f}")
        print(f"start_{name}_locked = {int(locked)}")

    stable = {}
    for inj_en, name in ((True, "on"), (False, "off")):
        poles = model.poles(parameters, True, F_REF, inj_en, point["band"])
        stable[name] = float(np.max(np.abs(poles)))
        print(f"poles injection {name}: " + " ".join(f"{abs(p):.4f}" for p in poles))
        print(f"pole_max_inj_{name} = {stable[name]:.5f}")
    print(f"loops_stable = {int(max(stable.values()) < 1)}")

    worst, missed = lock_times(corner, parameters)
    run_line(corner, "control logic in Icarus under cocotb closed around the sampled model, "
                     "reset release to lock detect, N = 12 and 16 at 250 and 281.25 MHz")
    print(f"lock_missed = {missed}")
    print(f"lock_time_us = {worst * 1e6:.4f}")

    estimate = noise.estimate(corner, parameters, parameters_from="model bench")
    run_line(corner, "random-jitter estimate from .noise and the oscillator's impulse "
                     "sensitivity, shaped by the sampled model (estimate, BSIM-CMG default "
                     "noise parameters)")
    print(f"rj_rms_ps = {estimate.rj_rms_s * 1e12:.4f}")
    print(f"rj_linearity_worst_ratio = {estimate.figures['linearity_ratio']:.4f}")

    if corner["name"] == "tt":
        results = drift(corner, parameters, point["band"])
        run_line(corner, f"sampled model, code from tuning at {DRIFT_TEMPERATURES[0]:g} C locked "
                         f"with tuning at {DRIFT_TEMPERATURES[1]:g} C (cold) and the other way "
                         f"(hot), other blocks at {corner['temp']:g} C")
        print(f"drift_fine_left_cold_pct = {100 * results['cold'][0]:.2f}")
        print(f"drift_fine_left_hot_pct = {100 * results['hot'][0]:.2f}")
        print(f"drift_locks = {int(results['cold'][1] and results['hot'][1])}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, RuntimeError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        sys.exit(1)
