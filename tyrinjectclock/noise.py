"""Random-jitter estimate from the oscillator's impulse sensitivity and .noise of every block.

ngspice has no periodic noise analysis and its devices are silent in a transient, so every
figure here is an estimate: simulated timing sensitivities combined with the device noise of
.noise runs at bias points taken from the transient. Phase noise is carried as the one-sided
PSD S_phi(f) in rad^2/Hz at the output frequency, L(f) = S_phi(f) / 2, and the random jitter is
sqrt(integral of S_phi over the band) / (2 pi f_out).
"""

import dataclasses
import math
import os
import pathlib
import re
import resource

import numpy as np

from tyrinjectclock import ngspice, tuning
from tyrinjectclock.sources import EDGE_SPAN, Edges

ROOT = pathlib.Path(__file__).resolve().parents[1]
TARGET = 4.0e9
RATIO16 = True
F_REF = 250e6
BAND = (1e4, 1e8)
SOURCES = ("oscillator", "injection", "loop", "detector", "buffer")
NOISE_NOTE = "BSIM-CMG default noise parameters (the model cards set none; flicker noia 6.25e39)"

# impulse sensitivity
KICKED = ("ramp_a", "ramp_b", "lat_a", "lat_b", "sharp_a", "seb_a")
MIRRORED = {"sharp_b": "sharp_a", "seb_b": "seb_a"}
FORCED = ("ramp_a", "ramp_b", "lat_a", "lat_b", "sharp_a", "sharp_b", "seb_a", "seb_b")
SENSED = FORCED
CHARGE = {"ramp": 200e-18, "lat": 80e-18, "sharp": 40e-18, "seb": 40e-18}
RAMP_LEVEL = 0.35
PHASES = 20
# kicks of twice the charge one period after the small kick at the same phase, of alternating
# sign so that the run's edges do not drift; the narrow ISF of sharp_a and lat_a needs every phase
LINEARITY = {"ramp_a": tuple(range(0, PHASES, 2)), "ramp_b": tuple(range(1, PHASES, 2)),
             "lat_a": tuple(range(PHASES)), "sharp_a": tuple(range(PHASES))}
LINEAR_SCALES = (2.0, -2.0)
LINEAR_FLOOR = 0.5
LINEAR_COUNT = 1
# a delay a q + b q^2 of the charge q puts the small kick's ISF off the linear one by
# x = b q / a; the kick of twice the charge then reads r = (1 + 2x) / (1 + x) of it, so
# x = (r - 1) / (2 - r), a quarter at r = 1.2, and the kick of minus twice the charge reads
# r = (1 - 2x) / (1 + x), x = (1 - r) / (2 + r), 7% at r = 0.8; the ISF enters the core's
# jitter in proportion, so beyond these ratios the estimate fails
LINEAR_LIMIT = 0.2
KICK_WIDTH = 2e-12
# smooth kicks: 10 to 90% of the charge within 1.1 ps, as in the triangle of KICK_WIDTH, through
# a coupling capacitor of 1 aF, under 1% of the wire load alone on a kicked node; it sets the
# charge, so it is not scaled with the corner's capacitance. Kicks of current would put
# breakpoints into the run, which move the small ISFs where they are near zero.
KICK_SMOOTH = True
KICK_SPAN = 1.1e-12
KICK_COUPLING = 1e-18
GAP = 1.04
PAIR_GAP = 1.0
# edges read for a kick's delay lie at least this many periods after the kick before
EDGE_SETTLE = 0.25
START = 0.6e-9
# free-running stretches, in periods, from which the period and its drift are fitted: before
# the first kick, after the last one settles, and a pause after the series of some nodes
FREE = 5
PAUSE = 4
PAUSED = ("ramp_b", "lat_b")
SETTLED = 1.5
STEP = 2e-12
# the latch's faster edges at ff scatter the kicked run's free-running edges beyond EDGE_SCATTER
# at a 2 ps step
CORNER_STEP = {"ff": 1.5e-12}
# the kicked run's free-running edges may scatter by this much rms about their fit: a tenth of
# the 50 fs or so that the small kick on a latch node moves the edges at the latch's largest ISF
EDGE_SCATTER = 5e-15
TUNING = ("nmirror_in", "nmirror_out")

# .noise grids
CYCLE_GRID = "dec 1 1e4 1e9"
SPECTRUM_GRID = "dec 5 1e3 1e9"
TIMING_GRID = "dec 5 1e3 1e12"
SMALL = 0.05
FORCE_ON = 1e-3
NOISE_INPUT = "vnoise_in noise_in 0 dc 0 ac 1\nrnoise_in noise_in 0 1k noisy=0"
FORCE_OFF = 1e12


# BSIM-CMG 107's flicker coefficients and their defaults; the flicker PSD is linear in the three
FLICKER = {"noia": 6.25e39, "noib": 3.125e24, "noic": 8.75e7}


class NoiseError(ngspice.SimulationError):
    pass


def flicker_header(where, scale):
    """signoff's corner header with every model card's flicker coefficients at scale times
    BSIM-CMG's defaults, which apply since the cards set none; returns the new header's path."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    lines, cards = [], 0
    for line in header.read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match:
            source = pathlib.Path(match.group(1))
            text = source.read_text()
            if re.search(r"^\s*\.model\s", text, re.M | re.I):
                if re.search(r"\bnoi[abc]\b", text, re.I):
                    raise NoiseError(f"{source.name} sets flicker coefficients of its own")
                added = " ".join(f"{name} = {value * scale:.6g}" for name, value in FLICKER.items())
                text, count = re.subn(r"^(\s*\.model\s+\S+\s+bsimcmg\S*.*)$",
                                      lambda found: f"{found.group(1)}\n+{added}", text,
                                      flags=re.M | re.I)
                cards += count
                copy = where / f"flicker_x{scale:g}_{source.name}"
                copy.write_text(text)
                line = f".include {copy}"
        lines.append(line)
    if not cards:
        raise NoiseError(f"no BSIM-CMG model card in {header}")
    path = where / f"header_flicker_x{scale:g}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def _child_cpu():
    """CPU seconds of the finished ngspice runs of this process."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


@dataclasses.dataclass
class Estimate:
    corner: str
    rj_rms_s: float
    by_source: dict
    frequency_hz: np.ndarray
    shaped: dict
    free_running: np.ndarray
    unshaped: dict
    isf: dict
    figures: dict
    parameters_from: str


# psd and integration
def integrate_rj(frequency_hz, phase_psd, f_out, band=BAND):
    """rms jitter (s) of a one-sided phase PSD (rad^2/Hz) over band, log-log interpolated."""
    f = np.asarray(frequency_hz, dtype=float)
    s = np.asarray(phase_psd, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise NoiseError("frequency grid and phase PSD must be equal 1-d arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))) or np.any(s < 0):
        raise NoiseError("phase PSD holds a negative or non-finite value")
    if np.any(np.diff(f) <= 0) or f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise NoiseError(f"frequency grid does not rise over {band[0]:g} to {band[1]:g} Hz")
    total = 0.0
    for low, high, s_low, s_high in zip(f[:-1], f[1:], s[:-1], s[1:]):
        low_c, high_c = max(low, band[0]), min(high, band[1])
        if high_c <= low_c:
            continue
        if s_low <= 0 or s_high <= 0:
            total += 0.5 * (s_low + s_high) * (high_c - low_c)
            continue
        slope = math.log(s_high / s_low) / math.log(high / low)
        scale = s_low / low ** slope
        if abs(slope + 1) < 1e-9:
            total += scale * math.log(high_c / low_c)
        else:
            total += scale * (high_c ** (slope + 1) - low_c ** (slope + 1)) / (slope + 1)
    return math.sqrt(total) / (2 * math.pi * f_out)


def oscillator_psd(frequency_hz, f0, white, flicker):
    """S_phi of a free-running oscillator whose timing rate noise is white/1 + flicker/f (1/Hz)."""
    f = np.asarray(frequency_hz, dtype=float)
    return f0 ** 2 * (white / f ** 2 + flicker / f ** 3)


def timing_psd(frequency_hz, variance_s2, flicker_s2, rate_hz, f_out):
    """S_phi of an edge-timing source: white variance per edge at rate_hz plus flicker/f (s^2)."""
    f = np.asarray(frequency_hz, dtype=float)
    return (2 * math.pi * f_out) ** 2 * (2 * variance_s2 / rate_hz + flicker_s2 / f)


def rate_coefficients(white, flicker):
    """White and flicker level of the timing rate noise from cyclostationary device noise.

    white holds, over equally spaced cycle points, the ISF-weighted white PSD sum_d (sum_n h_n
    a_nd)^2 S_d (1/Hz, one-sided); flicker[device] the signed ISF-weighted flicker amplitude
    sqrt(S f) over the same points. A device's flicker is one slow process, so its weight is
    averaged over the cycle before squaring, and devices add in power.
    """
    white = np.asarray(white, dtype=float)
    if white.ndim != 1 or not len(white) or np.any(white < 0) or not np.all(np.isfinite(white)):
        raise NoiseError("white noise over the cycle is missing or negative")
    level = 0.0
    for device, amplitude in flicker.items():
        amplitude = np.asarray(amplitude, dtype=float)
        if amplitude.shape != white.shape:
            raise NoiseError(f"{device}: flicker and white differ in length")
        level += float(np.mean(amplitude)) ** 2
    return float(np.mean(white)), level


def hajimiri_psd(frequency_hz, isf_rms, current_psd, q_max):
    """S_phi = 2 L of a white stationary current into a node of normalised ISF rms isf_rms."""
    f = np.asarray(frequency_hz, dtype=float)
    return isf_rms ** 2 * current_psd / (q_max ** 2 * (2 * math.pi * f) ** 2)


# edges and kicks
def crossings(time, wave, level, rising=None):
    """Interpolated crossing times of level; rising True, False or None for both."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise NoiseError("waveform time is missing, short or not rising")
    above = wave >= level
    up = ~above[:-1] & above[1:]
    down = above[:-1] & ~above[1:]
    pick = up if rising is True else down if rising is False else up | down
    index = np.where(pick)[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (
        wave[index + 1] - wave[index])


def kick_shifts(reference, kicked, kicks, kinds=None, guard=KICK_WIDTH, settle=None):
    """Delay added by each kick: edges of the kicked run minus the free-running ones.

    reference holds the free-running edges and kicked the same edges with the kicks, kicks the
    kick times in order, and kinds, where given, labels each edge (the ramp it comes from). The
    delay of kick k is the shift at the last edge before kick k+1 (or the run's end) minus the
    shift at the last edge of the same kind before kick k, so a slow offset between kinds
    cancels. A later edge is a positive delay.

    The kicks act on the run's own edges, which the kicks before have moved by up to tens of
    picoseconds from the free-running ones, so an edge lies before or after a kick by its own
    time. An edge within settle after a kick has not taken all of it (an edge that the kick's
    charge straddles, or a node that couples into the ramp for a moment), so both edges of a
    kick lie at least settle after the kick before them, in the kind whose edges allow it,
    the later edge's first.
    """
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    settle = guard if settle is None else settle
    if len(kicks) == 0 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times are missing or not rising")
    kinds = np.zeros(len(reference), int) if kinds is None else np.asarray(kinds)

    # a run that ends just before or after an edge has one edge more or less
    count = min(len(reference), len(kicked))
    if count < 3 or abs(len(reference) - len(kicked)) > 1 or reference[count - 1] <= kicks[-1]:
        raise NoiseError(f"edges do not pair: {len(reference)} free, {len(kicked)} kicked")
    reference, kicked, kinds = reference[:count], kicked[:count], kinds[:count]
    shift = kicked - reference
    spacing = np.min(np.diff(reference))
    if np.max(np.abs(shift)) > spacing / 2:
        raise NoiseError("the kicked run's edges moved by more than half their spacing")
    ends = list(kicks - guard) + [kicked[-1] + 1.0]
    starts = [-math.inf] + list(kicks + settle)
    delays = []
    for k in range(len(kicks)):
        after = np.where((kicked < ends[k + 1]) & (kicked >= starts[k + 1]))[0][::-1]
        for index in after:
            before = np.where((kicked < ends[k]) & (kicked >= starts[k])
                              & (kinds == kinds[index]))[0]
            if len(before):
                delays.append(shift[index] - shift[before[-1]])
                break
        else:
            raise NoiseError(f"no settled edge of one kind on both sides of kick {k}")
    return np.array(delays)


def kick_phases(rising, kicks, period=None):
    """Phase in cycles of each kick after the rising edge before it, over period where given,
    else over the cycle that holds the kick (which the kick itself has stretched)."""
    rising = np.asarray(rising, dtype=float)
    phases = []
    for t in kicks:
        index = np.searchsorted(rising, t) - 1
        if index < 0 or index + 1 >= len(rising):
            raise NoiseError(f"kick at {t:g} s has no edge on both sides")
        cycle = period if period else rising[index + 1] - rising[index]
        phases.append((t - rising[index]) / cycle)
    return np.array(phases)


def periodic_resample(phases, values, grid):
    """Values at phases (cycles) linearly interpolated onto grid, periodic in one cycle."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    order = np.argsort(phases)
    x, y = phases[order], np.asarray(values, dtype=float)[order]
    x = np.concatenate([x[-1:] - 1, x, x[:1] + 1])
    y = np.concatenate([y[-1:], y, y[:1]])
    return np.interp(np.mod(grid, 1.0), x, y)


def schedule(nodes, phases, period, start=START, gap=GAP, pause=0, paused=(), pair_gap=PAIR_GAP):
    """Kick times (node, phase index, charge scale, time): each kick at least gap periods on,
    and pause periods more after the series of a node in paused.

    A kick on the same node at the same phase as the kick before it (a larger kick that checks
    the smaller one's linearity) follows it by pair_gap periods, so that both land at the same
    phase of the run's edges, apart from the first kick's own delay.
    """
    plan, last = [], start - gap * period
    for node, index, scale in nodes:
        if plan and plan[-1][0] in paused and node != plan[-1][0]:
            last += pause * period
        step = pair_gap if plan and plan[-1][:2] == (node, index) else gap
        phase = index / phases
        cycles = math.ceil((last + step * period - start) / period - phase - 1e-9)
        time = start + (cycles + phase) * period
        plan.append((node, index, scale, time))
        last = time
    return plan


def kick_list():
    """(node, phase index, charge scale) of every kick in order: each kicked node's phases in
    turn, a larger kick of LINEARITY at the same phase right after its small one."""
    nodes = []
    for node in KICKED:
        larger = LINEARITY.get(node, ())
        for index in range(PHASES):
            nodes.append((node, index, 1.0))
            if index in larger:
                nodes.append((node, index, LINEAR_SCALES[larger.index(index) % 2]))
    return nodes


# decks
def _corner(corner):
    if isinstance(corner, dict):
        return corner
    found = ngspice.corner()
    if corner is not None and found["name"] != corner:
        raise NoiseError(f"corner {corner} asked, signoff set {found['name']}")
    return found


def _cells():
    return pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()


def subckt_devices(text, name):
    """(instance, nodes) of every device line in a subcircuit, names in lower case."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise NoiseError(f"no subcircuit {name} in the cells")
    ports = match.group(1).split()
    rows = []
    for line in match.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        count = 4 if fields[0][0] in "nN" else 2 if fields[0][0] in "rRcC" else 0
        if count:
            rows.append((fields[0].lower(), [node.lower() for node in fields[1:1 + count]]))
    return [port.lower() for port in ports], rows


def internal_nodes(text, name):
    ports, rows = subckt_devices(text, name)
    nodes = []
    for _, pins in rows:
        for node in pins:
            if node not in ports and node not in nodes and node != "0":
                nodes.append(node)
    return nodes


def noise_names(text, instance, cell, kinds="nr"):
    """Device names as ngspice's .noise names them, for every device of one instance."""
    _, rows = subckt_devices(text, cell)
    return [f"{device[0]}.{instance}.{device}" for device, _ in rows if device[0] in kinds]


def _bits(code):
    return [f"alterparam bit{bit}={(code >> bit) & 1}" for bit in range(5)]


def _tuning_circuit(paths, inj="0", extra=""):
    return tuning.CIRCUIT.format(kit=paths["kit"], bypass=paths["bypass"], core="ico",
                                 enable="{vdd}", inj=inj) + "\n" + extra


def _read_columns(path, count):
    if not path.exists():
        raise NoiseError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 2 * count:
        raise NoiseError(f"{path.name}: {data.shape} is not {count} columns")
    return data[:, 0], data[:, 1::2].T


def trim(corner, paths, code, control, gain_v, tolerance=5e-3, tries=4):
    """vctrl that puts the oscillator within tolerance of the target, its period there, and the
    fine gain (the secant of the runs where there were two, else the model's).

    The kicks step through the cycle only where the period is known to a small fraction of
    one phase step, so the period is measured rather than taken from the model.
    """
    vdd = corner["vdd"]
    low, high = tuning.CONTROLS[0], tuning.CONTROLS[-1]
    tried = []
    for attempt in range(tries):
        name = f"trim{attempt}"
        tuning.run_preset(f"noise_{name}", lambda h, l: tuning.deck(
            corner, paths, [(code, round(control, 5), name)], step=time_step(corner),
            stop=tuning.SETTLE + 8 / TARGET, initial={"lat_a": h * vdd, "lat_b": l * vdd}),
            corner["temp"])
        time, (wave,) = ngspice.read_table(ngspice.folder() / f"{name}.txt", 1)
        found = tuning.frequency(time, wave, vdd)[0]
        if found <= 0:
            raise NoiseError(f"no oscillation at code {code}, vctrl {control:.4f}")
        tried.append((control, found))
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            gain_v = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
        if abs(found / TARGET - 1) < tolerance:
            return round(control, 5), 1 / found, gain_v
        control = min(max(control + (TARGET - found) / gain_v, low), high)
    raise NoiseError(f"code {code} does not reach {TARGET / 1e9:.1f} GHz: {found / 1e9:.4f} GHz "
                     f"at vctrl {control:.4f}")


def kick_source(node, kicks, smooth=None):
    """Deck lines that put scale times the node's charge into xico.node at each (scale, time).

    Smooth kicks are steps of a behavioural voltage, each a tanh of time, through a coupling
    capacitor: the charge is the capacitance times the step whatever the time steps, and the
    source has no breakpoint. Otherwise a piecewise-linear current gives triangles of
    KICK_WIDTH, with three breakpoints a kick.
    """
    smooth = KICK_SMOOTH if smooth is None else smooth
    charge = CHARGE[node.split("_")[0]]
    if smooth:
        width = KICK_SPAN / EDGE_SPAN
        terms = "".join(f"{scale * charge / KICK_COUPLING / 2:+.6e}*(1+tanh((time-{time:.9e})"
                        f"/{width:.6e}))" for scale, time in kicks)
        return [f"bkick_{node} kick_{node} 0 v=0{terms}",
                f"ckick_{node} kick_{node} xico.{node} {KICK_COUPLING:g}"]
    points = ["0 0"]
    for scale, time in kicks:
        peak = scale * charge / (KICK_WIDTH / 2)
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {peak:.6e}",
                   f"{time + KICK_WIDTH / 2:.6e} 0"]
    return [f"ikick_{node} 0 xico.{node} pwl({' '.join(points)})"]


def isf_run(corner, paths, code, control, period):
    """The kicked transient, free-running for FREE periods before the first kick and after the
    last; returns the kick plan and the run's waves."""
    vdd = corner["vdd"]
    plan = schedule(kick_list(), PHASES, period, start=START + FREE * period, pause=PAUSE,
                    paused=PAUSED)
    stop = plan[-1][3] + (SETTLED + FREE) * period
    (ngspice.folder() / "isf_plan.txt").write_text(
        f"# node phase-index charge-scale time (s), period {period:.9e} s\n"
        + "".join(f"{node} {index} {scale:+g} {time:.9e}\n" for node, index, scale, time in plan))
    kicks = []
    for node in KICKED:
        kicks += kick_source(node, [(scale, time) for name, _, scale, time in plan if name == node])
    probes = ["outp"] + [f"xico.{node}" for node in FORCED + ("tail",)]
    step = time_step(corner)

    def make(high, low):
        lines = [_tuning_circuit(paths, extra="\n".join(kicks))]
        lines.append(f".ic v(xico.lat_a)={high * vdd:.4f} v(xico.lat_b)={low * vdd:.4f}")
        lines.append(f".tran {step:g} {stop:g} 0 {step:g}")
        lines.append(".control")
        lines.append("option method=trap")
        lines += _bits(code) + [f"alterparam control={control:.5f}", "reset", "run",
                                "wrdata isf_kicked.txt " + " ".join(f"v({p})" for p in probes)]
        lines.append(".endc")
        return "\n".join(lines)

    where = ngspice.folder()
    (where / "isf_kicked.txt").unlink(missing_ok=True)
    tuning.run_preset("noise_isf", make, corner["temp"])
    time, waves = _read_columns(where / "isf_kicked.txt", len(probes))
    return plan, (time, dict(zip(["outp"] + list(FORCED) + ["tail"], waves)))


def free_windows(plan, period, start=START, guard=KICK_WIDTH):
    """Spans of the kicked run with no kick in effect: before the first kick, in every pause
    between two kick series, and after the last kick has settled."""
    windows = [(start, plan[0][3] - guard)]
    for before, after in zip(plan[:-1], plan[1:]):
        if after[3] - before[3] > (SETTLED + 2) * period:
            windows.append((before[3] + SETTLED * period, after[3] - guard))
    windows.append((plan[-1][3] + SETTLED * period, math.inf))
    return windows


def free_running(edges, kinds, windows, with_scatter=False):
    """Edges the run would have had without its kicks.

    In each window, every ramp's edges keep their own offset, and the period, with a drift
    linear in time, is fitted to all windows together. The kicks shift the edges between the
    windows, which the per-window offsets take up. with_scatter adds the rms of the edges about
    the fit, the run's timing resolution.
    """
    edges = np.asarray(edges, dtype=float)
    kinds = np.asarray(kinds)
    ramps = np.unique(kinds)
    cycle = np.zeros(len(edges))
    for kind in ramps:
        cycle[kinds == kind] = np.arange(np.sum(kinds == kind))
    middle = cycle.mean()
    scaled = (cycle - middle) / max(middle, 1.0)

    # one offset per ramp and window, then the period and its drift
    columns, rows = [], np.zeros(len(edges), bool)
    for begin, end in windows:
        inside = (edges > begin) & (edges < end)
        for kind in ramps:
            mine = inside & (kinds == kind)
            if np.sum(mine) < 2:
                raise NoiseError(f"fewer than two edges of one ramp from {begin:g} to {end:g} s")
            columns.append(mine.astype(float))
        rows |= inside
    columns += [scaled, scaled ** 2]
    matrix = np.array(columns).T[rows]
    solution = np.linalg.lstsq(matrix, edges[rows], rcond=None)[0]
    scatter = float(np.sqrt(np.mean((edges[rows] - matrix @ solution) ** 2)))

    # anchored on the first window, where no kick has acted yet
    offsets = np.zeros(len(edges))
    for position, kind in enumerate(ramps):
        offsets[kinds == kind] = solution[position]
    reference = offsets + solution[-2] * scaled + solution[-1] * scaled ** 2
    return (reference, scatter) if with_scatter else reference


def time_step(corner):
    """Time step of the trim and kicked runs at a corner."""
    return CORNER_STEP.get(corner.get("name"), STEP)


def sensitivity(corner, plan, run, period):
    """ISF in s/C of each kicked node over phase, the mirrored nodes, the linearity check's
    ratios, the free-running frequency and the scatter of the free-running edges (s)."""
    vdd = corner["vdd"]
    time, waves = run

    # the ramps' linear part gives the edge times: an interpolated crossing there is exact,
    # where the fast outp edge leaves an error of 0.1 ps at the transient's time step; the
    # swing is read after the start, whose first cycles can overshoot
    found, kinds = [], []
    for kind, node in enumerate(("ramp_a", "ramp_b")):
        running = waves[node][time >= START]
        low, high = np.min(running), np.max(running)
        hits = crossings(time, waves[node], low + RAMP_LEVEL * (high - low), rising=True)
        found.append(hits)
        kinds.append(np.full(len(hits), kind))
    order = np.argsort(np.concatenate(found))
    kicked, kinds = np.concatenate(found)[order], np.concatenate(kinds)[order]
    reference, scatter = free_running(kicked, kinds, free_windows(plan, period), with_scatter=True)
    if scatter > EDGE_SCATTER:
        raise NoiseError(f"the kicked run's free-running edges scatter by {scatter * 1e15:.1f} fs "
                         f"rms about their fit, over {EDGE_SCATTER * 1e15:g} fs: the time step "
                         f"does not resolve the small kicks")
    times = np.array([row[3] for row in plan])
    delays = kick_shifts(reference, kicked, times, kinds, settle=EDGE_SETTLE * period)
    # the kicks add up to tens of ps by the end of the run, so each kick's phase is read on the
    # run's own edges, over the free-running period
    phases = kick_phases(crossings(time, waves["outp"], vdd / 2, rising=True), times,
                         (reference[-1] - reference[0]) / (len(reference) - 1) * 2)
    table = {}
    for (node, index, scale, _), delay, phase in zip(plan, delays, phases):
        charge = scale * CHARGE[node.split("_")[0]]
        table.setdefault((node, scale), []).append((index, phase, delay / charge))
    isf = {}
    for node in KICKED:
        rows = table[(node, 1.0)]
        isf[node] = (np.array([row[1] for row in rows]), np.array([row[2] for row in rows]))
    for node, twin in MIRRORED.items():
        isf[node] = (np.mod(isf[twin][0] + 0.5, 1.0), isf[twin][1])
    rows = linearity(isf, table)
    (ngspice.folder() / "isf_linearity.txt").write_text(
        "# node scale phase ratio, larger kicks over the small kicks' ISF\n"
        + "".join(f"{node} {scale:+g} {phase:.4f} {ratio:.5f}\n" for node, scale, phase, ratio in rows))
    ratios = check_linearity(rows)
    first = reference[kinds == kinds[0]]
    return isf, ratios, (len(first) - 1) / (first[-1] - first[0]), scatter


def linearity(isf, table, floor=LINEAR_FLOOR):
    """(node, scale, phase, ratio) of every larger kick: its sensitivity over the small kicks'
    ISF at the same phase.

    The ISF is read at each large kick's measured phase, since the run's period drifts off the
    schedule's, and only where it is at least floor of its largest value, so a steep part of
    the ISF does not turn a phase error into a false nonlinearity.
    """
    rows = []
    for node in LINEARITY:
        if node not in isf:
            raise NoiseError(f"{node} has no small kicks to compare the larger ones with")
        phases, values = isf[node]
        largest = np.max(np.abs(values))
        for scale in LINEAR_SCALES:
            for _, phase, value in table.get((node, scale), []):
                small = periodic_resample(phases, values, np.array([phase]))[0]
                if abs(small) >= floor * largest:
                    rows.append((node, scale, float(phase), float(value / small)))
    return rows


def check_linearity(rows, limit=LINEAR_LIMIT, count=LINEAR_COUNT):
    """The ratios of linearity(), or NoiseError where a node has fewer than count of them or
    one ratio is off one by more than limit: the estimate then has no figure."""
    for node in LINEARITY:
        found = sum(1 for row in rows if row[0] == node)
        if found < count:
            raise NoiseError(f"only {found} larger kicks on {node} land where its ISF is large "
                             f"(at least {count} needed)")
    broken = [row for row in rows if not math.isfinite(row[3])]
    worst = broken[0] if broken else max(rows, key=lambda row: abs(row[3] - 1))
    if broken or abs(worst[3] - 1) > limit:
        node, scale, phase, ratio = worst
        raise NoiseError(f"impulse sensitivity not linear: a kick of {scale:+g} times the charge "
                         f"on {node} at phase {phase:.3f} gives {ratio:.3f} times the small "
                         f"kicks' ISF (limit {1 - limit:.2f} to {1 + limit:.2f})")
    return np.array([row[3] for row in rows])


def cycle_points(corner, run, settled):
    """Voltage of every forced node at each cycle point of one period after the kicks settled."""
    vdd = corner["vdd"]
    time, waves = run
    rising = crossings(time, waves["outp"], vdd / 2, rising=True)
    rising = rising[rising > settled]
    if len(rising) < 4:
        raise NoiseError("too few outp edges after the last kick")
    begin, end = rising[-3], rising[-2]
    grid = np.arange(PHASES) / PHASES
    at = begin + grid * (end - begin)
    points = {node: np.interp(at, time, waves[node]) for node in FORCED}
    tail = float(np.mean(waves["tail"][(time >= begin) & (time < end)]))
    return grid, points, tail


def cycle_noise(corner, paths, code, control, points, h, inject_index):
    """ISF-weighted noise of the core devices at each cycle point, white and flicker.

    Every latch, ramp and slope-enhancement node is held at its value at the point, and the
    currents into the sensed nodes are summed with the ISF there as weights, so a device that
    feeds two nodes is counted once. Points where every weight is small are skipped. One more
    analysis holds the injection gate high at inject_index, for the injection device alone.
    """
    cells = _cells()
    _, rows = subckt_devices(cells, "ico")
    devices, drains = [], {}
    for device, pins in rows:
        if device[0] == "n" and device not in TUNING:
            name = f"n.xico.{device}"
            devices.append(name)
            drains[name] = next((pin for pin in (pins[0], pins[2]) if pin in SENSED), None)
    extra = ["vinj inj 0 dc 0", NOISE_INPUT, "rsense sense 0 1 noisy=0"]
    for node in FORCED:
        extra.append(f"vforce_{node} xico.{node} 0 dc 0")
    for node in SENSED:
        extra.append(f"fsense_{node} 0 sense vforce_{node} 0")
    count = len(next(iter(points.values())))
    largest = max(np.max(np.abs(values)) for values in h.values())
    wanted = [j for j in range(count) if max(abs(h[node][j]) for node in SENSED) >= SMALL * largest]
    vectors = [f"onoise_{d}" for d in devices] + [f"onoise_{d}_1overf" for d in devices]

    # every node of the latch is held, so the operating point needs no source stepping
    circuit = _tuning_circuit(paths, inj="inj", extra="\n".join(extra))
    lines = [circuit.replace(".option gminsteps=0", ""), ".option noopiter", ".control"]
    lines += _bits(code) + [f"alterparam control={control:.5f}", "reset"]
    for j in wanted + ["inj"]:
        index = inject_index if j == "inj" else j
        lines.append(f"alter vinj dc={corner['vdd'] if j == 'inj' else 0:.4f}")
        for node in FORCED:
            lines.append(f"alter vforce_{node} dc={points[node][index]:.5f}")
        for node in SENSED:
            weight = (1.0 if node == "ramp_a" else 0.0) if j == "inj" else h[node][j]
            lines.append(f"alter fsense_{node} gain={weight:.6e}")
        lines += [f"noise v(sense) vnoise_in {CYCLE_GRID} 1", "setplot previous",
                  f"wrdata cycle_{j}.txt {' '.join(vectors)}", "destroy all"]
    lines.append(".endc")
    where = ngspice.folder()
    for path in where.glob("cycle_*.txt"):
        path.unlink()
    ngspice.run_settling("noise_cycle", "\n".join(lines), temp=corner["temp"])

    white = np.zeros(count)
    flicker = {device: np.zeros(count) for device in devices}
    inject = 0.0
    for j in wanted + ["inj"]:
        frequency, columns = _read_columns(where / f"cycle_{j}.txt", len(vectors))
        total = columns[:len(devices)] ** 2
        slow = columns[len(devices):] ** 2
        thermal = np.clip(total[:, -1] - slow[:, -1], 0, None)
        if j == "inj":
            inject = float(thermal[devices.index("n.xico.ninject_a")])
            continue
        white[j] = thermal.sum()
        for device, value in zip(devices, slow[:, 0] * frequency[0]):
            node = drains[device]
            sign = 1.0 if node is None or h[node][j] >= 0 else -1.0
            flicker[device][j] = sign * math.sqrt(max(value, 0.0))
    return white, flicker, inject, len(wanted)


def tuning_noise(corner, paths, code, control, tail):
    """Noise of the tuning current into the ico's tail, by group, and its gain from vctrl (A/V)."""
    cells = _cells()
    groups = {"loop": noise_names(cells, "xvtoi", "vtoi"),
              "oscillator": (noise_names(cells, "xdac", "band_dac")
                             + noise_names(cells, "xbias", "bias")
                             + [f"n.xico.{name}" for name in TUNING])}
    devices = groups["loop"] + groups["oscillator"]
    extra = "vforce_tail xico.tail 0 dc {:.5f}\nhsense_tail sense_tail 0 vforce_tail 1".format(tail)
    vectors = ["onoise_spectrum", "inoise_spectrum"] + [f"onoise_{d}" for d in devices]
    lines = [_tuning_circuit(paths, extra=extra), ".control"]
    lines += _bits(code) + [f"alterparam control={control:.5f}", "reset", "alter vcontrol ac=1",
                            f"noise v(sense_tail) vcontrol {SPECTRUM_GRID} 1", "setplot previous",
                            f"wrdata tuning_noise.txt {' '.join(vectors)}", "op",
                            "let tail_current = vforce_tail#branch",
                            "print tail_current", ".endc"]
    where = ngspice.folder()
    (where / "tuning_noise.txt").unlink(missing_ok=True)
    log = ngspice.run_settling("noise_tuning", "\n".join(lines), temp=corner["temp"])
    frequency, columns = _read_columns(where / "tuning_noise.txt", len(vectors))
    gain = columns[0] / np.maximum(columns[1], 1e-300)
    power = dict(zip(devices, columns[2:] ** 2))
    spectra = {group: sum(power[d] for d in names) for group, names in groups.items()}
    current = ngspice.values(log, ["tail_current"])["tail_current"]
    return frequency, spectra, float(np.median(gain[:3])), abs(current)


def loop_noise(corner, control):
    """Charge-pump current noise into vctrl with both switches on and off, the filter's own
    noise at vctrl and its impedance."""
    vdd = corner["vdd"]
    lines = [f"vsupply vdd 0 {{vdd}}",
             "xbias vdd nbias icp vlow vmid vhigh vdd 0 bias",
             "vup up 0 dc {vdd}", "vupb upb 0 dc 0", "vdn dn 0 dc {vdd}", "vdnb dnb 0 dc 0",
             "vinj_en inj_en 0 dc {vdd}", "vhold hold 0 dc 0",
             "xpump up upb dn dnb inj_en hold hold hold icp vlow vmid vhigh vctrl vdd 0 charge_pump",
             f"vforce_vctrl vctrl 0 dc {control:.5f}",
             "hsense_vctrl sense_vctrl 0 vforce_vctrl 1",
             "xfilter filtered 0 loop_filter", NOISE_INPUT,
             "ifilter 0 filtered dc 0 ac 1",
             ".option gminsteps=0", ".control"]
    for state, (up, dn) in (("on", (vdd, vdd)), ("off", (0.0, 0.0))):
        lines += [f"alter vup dc={up:.4f}", f"alter vupb dc={vdd - up:.4f}",
                  f"alter vdn dc={dn:.4f}", f"alter vdnb dc={vdd - dn:.4f}",
                  f"noise v(sense_vctrl) vnoise_in {SPECTRUM_GRID}", "setplot previous",
                  f"wrdata pump_{state}.txt onoise_spectrum", "destroy all"]
    lines += [f"noise v(filtered) ifilter {SPECTRUM_GRID}", "setplot previous",
              "wrdata filter_noise.txt onoise_spectrum inoise_spectrum", ".endc"]
    where = ngspice.folder()
    for name in ("pump_on", "pump_off", "filter_noise"):
        (where / f"{name}.txt").unlink(missing_ok=True)
    ngspice.run_settling("noise_loop", "\n".join(lines), temp=corner["temp"])
    frequency, (on,) = _read_columns(where / "pump_on.txt", 1)
    _, (off,) = _read_columns(where / "pump_off.txt", 1)
    _, (filtered, referred) = _read_columns(where / "filter_noise.txt", 2)
    return frequency, on ** 2, off ** 2, filtered ** 2, filtered / np.maximum(referred, 1e-300)


# timing blocks
INJECTION = """
{reference}
xref_drive ref_src ref_in vdd 0 bench_buffer
Cpad ref_in 0 {{11f*cscale}}
xref_buffer ref_in ref refb vdd 0 ref_buffer
xinj_latch ref refb inj_ref vdd 0 edge_latch
xpulse inj_ref vdd inj vdd 0 pulse_gen
xpulse_replica inj_ref vdd replica_pulse vdd 0 pulse_gen
Cw_replica_pulse replica_pulse 0 {{1f*cscale}}
Ninj_load_a 0 inj 0 0 nmos_lvt l=20n nfin=12 asej=8.748f adej=8.748f psej=702n pdej=702n
Cw_ref ref 0 {{cwire}}
Cw_refb refb 0 {{cwire}}
Cw_inj_ref inj_ref 0 {{cwire}}
Cw_inj inj 0 {{cwire}}
"""

DETECTOR = """
{clock}
* two inverters of kit INVx1 size side by side drive like the kit INVx2
xclock_drive_a clock_src outp vdd 0 bench_inverter
xclock_drive_b clock_src outp vdd 0 bench_inverter
{data}
xdata_drive data_src data_b vdd 0 bench_inverter
xdata_inv data_b divout vdd 0 bench_inverter
* a wire load in place of the extracted wiring of the kit cells that drove the data
Cw_data_b data_b 0 {{cwire}}
vrefb refb 0 dc 0
vref_edge ref_edge 0 dc 0
xretimer outp divout 0 div_retimed vdd 0 retimer
xdiv_latch div_retimed refb div_edge vdd 0 edge_latch
xpfd ref_edge div_edge up upb dn dnb phase_ok vdd 0 pfd
Cup up 0 {{1f*cscale}}
Cupb upb 0 {{1f*cscale}}
Cdn dn 0 {{1f*cscale}}
Cdnb dnb 0 {{1f*cscale}}
Cw_div_retimed div_retimed 0 {{cwire}}
Cw_div_edge div_edge 0 {{cwire}}
Cw_outp outp 0 {{cwire}}
"""

BUFFER = """
.include {load}
{clock}
xclock_drive clock_src outp vdd 0 bench_inverter
xout_buffer outp clk_out vdd 0 out_buffer
xtree clk_out vdd 0 serializer_load_lite
Cw_outp outp 0 {{cwire}}
"""

TIMING = {
    "injection": {"circuit": INJECTION, "cells": {"xref_buffer": "ref_buffer",
                                                  "xinj_latch": "edge_latch", "xpulse": "pulse_gen"},
                  "nets": ("ref_in", "ref", "refb", "inj_ref", "inj"), "end": "inj", "falling": True,
                  "ic": {"xinj_latch.qb": 1.0}},
    "detector": {"circuit": DETECTOR, "cells": {"xretimer": "retimer", "xdiv_latch": "edge_latch",
                                                "xpfd": "pfd"},
                 "nets": ("outp", "divout", "div_retimed", "div_edge", "dn", "dnb"), "end": "dn",
                 "falling": False, "ic": {"xdiv_latch.qb": 1.0}},
    "buffer": {"circuit": BUFFER, "cells": {"xout_buffer": "out_buffer"},
               "nets": ("outp", "clk_out"), "end": "clk_out", "falling": None, "ic": {}},
}
EDGE = 0.6e-9
KIT = tuning.KIT + ("INVx4_ASAP7_75t_R",)
# single edges without breakpoints, squared by the bench drivers: 10 to 90% within 16 ps and the
# middle 10 ps on, as the 20 ps linear edges that the decks had; the clock falls at 0.21 ns,
# rises at 0.33 ns and falls at EDGE, which the driver inverts, and the data rises at 0.41 ns
EDGE_RISE = 20e-12
DRIVE_EDGE = 0.8 * EDGE_RISE
CLOCK_EDGES = (0.21e-9, 0.33e-9, EDGE + EDGE_RISE / 2)
DATA_EDGES = (0.41e-9,)
DRIVERS = tuning.DRIVERS


def timing_noise(corner, paths, name):
    """Edge-timing noise of one block: at each switching node on the path, held at its crossing
    with every other node of the block forced to its transient value there, the node's own
    noise voltage over its slope. Returns (white variance per edge, flicker coefficient) in s^2."""
    spec = TIMING[name]
    vdd = corner["vdd"]
    where = ngspice.folder()
    cells = _cells()
    kit = paths["kit"]
    circuit = spec["circuit"].format(
        reference=Edges((EDGE + EDGE_RISE / 2,), DRIVE_EDGE).source("ref", "ref_src", vdd),
        clock=Edges(CLOCK_EDGES, DRIVE_EDGE, high=True).source("clock", "clock_src", vdd),
        data=Edges(DATA_EDGES, DRIVE_EDGE).source("data", "data_src", vdd),
        load=ROOT / "benches/serializer_load.sp")
    nets = list(spec["nets"])
    for instance, cell in spec["cells"].items():
        nets += [f"{instance}.{node}" for node in internal_nodes(cells, cell)]
    head = [f".include {kit}", f".include {DRIVERS}", "vsupply vdd 0 {vdd}", circuit, NOISE_INPUT,
            ".option gminsteps=0"]
    initial = " ".join(f"v({node})={value * vdd:.4f}" for node, value in spec["ic"].items())

    # transient: crossing times and slopes
    stop = EDGE + 0.25e-9
    lines = head + ([f".ic {initial}"] if initial else []) + [
        f".tran 1p {stop:g} 0 1p", ".control", "option method=trap", "run",
        f"wrdata timing_{name}.txt " + " ".join(f"v({net})" for net in nets), ".endc"]
    (where / f"timing_{name}.txt").unlink(missing_ok=True)
    ngspice.run_settling(f"noise_{name}_edge", "\n".join(lines), temp=corner["temp"])
    time, waves = _read_columns(where / f"timing_{name}.txt", len(nets))
    waves = dict(zip(nets, waves))
    ends = crossings(time, waves[spec["end"]], vdd / 2, rising=None if spec["falling"] is None
                     else not spec["falling"])
    ends = ends[ends > EDGE]
    if not len(ends):
        raise NoiseError(f"{name}: {spec['end']} does not switch after the input edge")
    path = []
    for net in nets[1:]:
        hits = crossings(time, waves[net], vdd / 2)
        hits = hits[(hits > EDGE) & (hits <= ends[0] + 1e-13)]
        if len(hits):
            at = hits[0]
            slope = abs(np.interp(at + 0.5e-12, time, waves[net]) -
                        np.interp(at - 0.5e-12, time, waves[net])) / 1e-12
            path.append((net, at, slope))
    if not path:
        raise NoiseError(f"{name}: no node of the block switches")

    # .noise at each crossing with the others forced
    holds = []
    for index, net in enumerate(nets):
        holds += [f"vhold{index} hold{index} 0 dc 0",
                  f"rhold{index} hold{index} {net} {FORCE_ON:g} noisy=0"]
    lines = head + holds + [".option noopiter", ".control"]
    for k, (net, at, _) in enumerate(path):
        for index, other in enumerate(nets):
            lines.append(f"alter vhold{index} dc={np.interp(at, time, waves[other]):.5f}")
        mine = nets.index(net)
        lines += [f"alter rhold{mine} {FORCE_OFF:g}",
                  f"noise v({net}) vnoise_in {TIMING_GRID}", "setplot previous",
                  f"wrdata timing_{name}_{k}.txt onoise_spectrum", "destroy all",
                  f"alter rhold{mine} {FORCE_ON:g}"]
    lines.append(".endc")
    for old in where.glob(f"timing_{name}_*.txt"):
        old.unlink()
    ngspice.run_settling(f"noise_{name}", "\n".join(lines), temp=corner["temp"])
    variance, flicker = 0.0, 0.0
    for k, (net, at, slope) in enumerate(path):
        frequency, (density,) = _read_columns(where / f"timing_{name}_{k}.txt", 1)
        white, corner_flicker = split_white(frequency, density ** 2)
        variance += white / slope ** 2
        flicker += corner_flicker / slope ** 2
    return variance, flicker, len(path)


def split_white(frequency, psd):
    """Integrated white part (V^2) and flicker coefficient (V^2) of a one-sided PSD.

    The flicker coefficient is fitted at the lowest point against the flat part at 1 MHz; the
    white part is the rest, integrated over the grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    flat = np.interp(math.log(1e6), np.log(frequency), psd)
    flicker = max(psd[0] - flat, 0.0) * frequency[0]
    rest = np.clip(psd - flicker / frequency, 0, None)
    return float(np.trapezoid(rest, frequency)), flicker


def injection_device(inject, isf, phase, width):
    """Timing variance of the injection device's white noise charge over one pulse."""
    h = periodic_resample(*isf["ramp_a"], np.array([phase]))[0]
    return inject * width / 2 * h ** 2


# estimate
def estimate(corner, parameters, parameters_from="given"):
    corner = _corner(corner)
    where = ngspice.folder()
    # kit cells with their extracted resistors merged, so that every node has capacitance
    paths = tuning.paths(where, kit=KIT)
    from tyrinjectclock import model

    code = model.search_band(parameters, RATIO16, F_REF)
    control = parameters.vctrl_for(code, TARGET)
    if control is None:
        control = parameters.window_mid_v
    gain_v = parameters.fine_gain(code, control)
    cpu, mark = {}, _child_cpu()

    def spent(stage):
        nonlocal mark
        now = _child_cpu()
        cpu[stage] = cpu.get(stage, 0.0) + now - mark
        mark = now

    control, period, gain_v = trim(corner, paths, code, control, gain_v)
    spent("trim")
    plan, run = isf_run(corner, paths, code, control, period)
    spent("isf")
    isf, ratios, f0, scatter = sensitivity(corner, plan, run, period)
    if abs(f0 / TARGET - 1) > 0.05:
        raise NoiseError(f"the oscillator runs at {f0 / 1e9:.3f} GHz at code {code}, "
                         f"vctrl {control:.3f}, not near {TARGET / 1e9:.1f} GHz")
    settled = free_windows(plan, period)[-1][0]
    grid, points, tail = cycle_points(corner, run, settled)
    inject_phase = max(parameters.detector_zero_tphi_s + parameters.pulse_width_s / 2, 0.0) * f0
    inject_index = int(round(inject_phase * PHASES)) % PHASES
    h = {node: periodic_resample(*isf[node], grid) for node in SENSED}
    white, flicker, inject, analysed = cycle_noise(corner, paths, code, control, points, h,
                                                   inject_index)
    spent("cycle")
    white_rate, flicker_rate = rate_coefficients(white, flicker)

    frequency = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 81)
    unshaped = {}
    free = oscillator_psd(frequency, f0, white_rate, flicker_rate)

    # tuning current and loop
    f_tune, spectra, gain_i, current = tuning_noise(corner, paths, code, control, tail)
    spent("tuning")
    per_amp = gain_v / gain_i
    tune = {group: np.exp(np.interp(np.log(frequency), np.log(f_tune), np.log(s)))
            for group, s in spectra.items()}
    tuning_psd = {group: per_amp ** 2 * s / frequency ** 2 for group, s in tune.items()}
    unshaped["oscillator"] = free + tuning_psd["oscillator"]

    f_loop, pump_on, pump_off, filter_psd, impedance = loop_noise(corner, control)
    spent("loop")
    duty = parameters.reset_pulse_s * F_REF
    log_f = np.log(frequency)
    on = np.exp(np.interp(log_f, np.log(f_loop), np.log(pump_on)))
    off = np.exp(np.interp(log_f, np.log(f_loop), np.log(pump_off)))
    flat_on = float(np.exp(np.interp(np.log(1e8), np.log(f_loop), np.log(pump_on))))
    pump = duty * flat_on + duty ** 2 * np.clip(on - flat_on, 0, None) + (1 - duty) * off
    z = np.exp(np.interp(log_f, np.log(f_loop), np.log(impedance)))
    vctrl = pump * z ** 2 + np.exp(np.interp(log_f, np.log(f_loop), np.log(filter_psd)))
    unshaped["loop"] = gain_v ** 2 * vctrl / frequency ** 2 + tuning_psd["loop"]

    # timing sources
    timing = {}
    for name in ("injection", "detector", "buffer"):
        timing[name] = timing_noise(corner, paths, name)
    spent("timing")
    device = injection_device(inject, isf, inject_phase, parameters.pulse_width_s)
    variance, flick, _ = timing["injection"]
    unshaped["injection"] = timing_psd(frequency, variance + device, flick, F_REF, f0)
    variance, flick, _ = timing["detector"]
    # the reference path's retimer copy, edge latch and detector half match the divided path
    unshaped["detector"] = 2 * timing_psd(frequency, variance, flick, F_REF, f0)
    variance, flick, _ = timing["buffer"]
    unshaped["buffer"] = timing_psd(frequency, variance, flick, f0, f0)

    transfer = model.noise_transfer(parameters, RATIO16, F_REF, frequency)
    shaped = {name: unshaped[name] * np.asarray(transfer[name]) for name in SOURCES}
    by_source = {name: integrate_rj(frequency, shaped[name], f0) for name in SOURCES}
    total = sum(shaped.values())
    rj = integrate_rj(frequency, total, f0)

    # normalised isf of ramp_a: q_max from the tail current over the ramp slope times the swing
    time, waves = run
    ramp = waves["ramp_a"][time > settled]
    swing = float(ramp.max() - ramp.min())
    rate = np.diff(ramp) / np.diff(time[time > settled])
    q_max = current / np.median(rate[rate > 0.2 * rate.max()]) * swing
    gamma = -2 * math.pi * f0 * h["ramp_a"] * q_max
    share = float(np.interp(1e6, frequency, tuning_psd["oscillator"] / unshaped["oscillator"]))
    core = integrate_rj(frequency, free * np.asarray(transfer["oscillator"]), f0)
    chain = integrate_rj(frequency, tuning_psd["oscillator"] * np.asarray(transfer["oscillator"]), f0)
    figures = {
        "tuning_share_1mhz": share, "rj_core_s": core, "rj_tuning_chain_s": chain, "f0_hz": f0, "code": code, "vctrl_v": control, "kv_hz_per_v": gain_v,
        "tuning_a_per_v": gain_i, "tail_a": current, "linearity_worst": float(
            np.max(np.abs(ratios - 1))), "linearity_ratio": float(
            ratios[np.argmax(np.abs(ratios - 1))]), "linearity_count": len(ratios), "white_rate": white_rate, "flicker_rate": flicker_rate,
        "pn_1mhz_dbc": 10 * math.log10(oscillator_psd(1e6, f0, white_rate, flicker_rate) / 2),
        "pn_10mhz_dbc": 10 * math.log10(oscillator_psd(1e7, f0, white_rate, flicker_rate) / 2),
        "isf_rms": float(np.sqrt(np.mean(gamma ** 2))), "isf_dc": float(np.mean(gamma)),
        "q_max_c": q_max, "duty": duty, "cycle_points": analysed, "timing": timing, "injection_device_s2": device,
        "cpu_s": cpu, "kicks": len(plan), "edge_scatter_s": scatter, "step_s": time_step(corner),
    }
    for node in SENSED:
        figures[f"isf_{node}_rms_ps_per_fc"] = float(np.sqrt(np.mean(h[node] ** 2))) * 1e-3
    return Estimate(corner["name"], rj, by_source, frequency, shaped, free, unshaped, isf,
                    figures, parameters_from)
