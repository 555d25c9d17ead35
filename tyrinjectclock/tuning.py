"""Tuning chain (bias, band DAC, V-to-I and ico with their loads) and its frequency measurement."""

import pathlib

import numpy as np

from tyrinjectclock import ngspice

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = ("INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")
CONTROLS = (0.20, 0.325, 0.45)
SETTLE = 0.3e-9
STOP = 3.5e-9
STEPS_PER_CYCLE = 50
LONGEST_STEP = 4e-12
PRESETS = ((0.9, 0.1), (0.8, 0.2), (0.95, 0.05))
DRIVERS = ROOT / "benches/drivers.sp"

CIRCUIT = f"""
.include {DRIVERS}
""" + """
.include {kit}
.include {bypass}
.param bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 control=0.325

* the bias loop needs help at the operating point, and gmin stepping trips a
* singular matrix in the latch, so source stepping is used instead
.option gminsteps=0
vsupply vdd 0 {{vdd}}

* enable through a bench buffer
venable enable_in 0 {enable}
xenable enable_in bias_en vdd 0 bench_buffer

vcode0 b0 0 {{bit0*vdd}}
vcode1 b1 0 {{bit1*vdd}}
vcode2 b2 0 {{bit2*vdd}}
vcode3 b3 0 {{bit3*vdd}}
vcode4 b4 0 {{bit4*vdd}}
vcontrol vctrl 0 {{control}}

xbias bias_en nbias icp vlow vmid vhigh vdd 0 bias
xdac itune b0 b1 b2 b3 b4 nbias vdd 0 band_dac
xvtoi vctrl itune nbias vdd 0 vtoi
Ncp_load icp icp vdd vdd pmos_lvt l=20n nfin=2 asej=1.458f adej=1.458f psej=162n pdej=162n

xico itune {inj} bias_en outp outn vdd 0 {core}

* outp and outn each see an out_buffer input and a tspc clock input, as merged kit cells
xbuffer_p 0 vdd outp buffer_p INVx2_ASAP7_75t_R
xclock_p 0 vdd outp clock_p INVx1_ASAP7_75t_R
xbuffer_n 0 vdd outn buffer_n INVx2_ASAP7_75t_R
xclock_n 0 vdd outn clock_n INVx1_ASAP7_75t_R
"""


def paths(where, kit=KIT):
    """Kit cells in merged form written into the run folder, and the core with the
    slope-enhancement block bypassed."""
    return {"kit": ngspice.merged_kit_cells(where, kit), "bypass": ROOT / "benches/ico_bypass.sp"}


def deck(corner, paths, points, core="ico", probes=("outp",), enable="{vdd}", initial=None,
         stop=STOP, step=1e-12, inj="0", extra=""):
    """One ngspice run over (code, control, name) points, each written to its own table.

    inj is the node on the injection gate (held low by default), extra holds more bench lines.
    """
    initial = initial or {"lat_a": 0.9 * corner["vdd"], "lat_b": 0.1 * corner["vdd"]}
    lines = [CIRCUIT.format(kit=paths["kit"], bypass=paths["bypass"], core=core,
                            enable=enable, inj=inj)]
    if extra:
        lines.append(extra)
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


def run_preset(name, make, temp, timeout=1500):
    """Run a deck built by make(high, low), the latch preset as fractions of vdd.

    Where the operating point fails, the other presets and then the other solver settings
    are tried in a fixed order; a setting that the deck already holds is not tried again.
    """
    decks = (ngspice.with_solver(make(high, low), option)
             for option in ngspice.SOLVERS if not option or option not in CIRCUIT
             for high, low in PRESETS)
    return ngspice.run_first(name, decks, temp=temp, timeout=timeout)


def rising(time, wave, level, after):
    above = wave >= level
    index = np.where(~above[:-1] & above[1:])[0]
    cross = time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (
        wave[index + 1] - wave[index])
    return cross[cross > after]


def time_step(frequency):
    """Time-step limit for 50 steps a cycle at frequency (Hz), at most 4 ps."""
    if not frequency > 0:
        raise ValueError(f"no time step for a frequency of {frequency}")
    return min(1 / (STEPS_PER_CYCLE * frequency), LONGEST_STEP)


def frequency(time, wave, vdd):
    """Mean frequency from the rising edges after settling, and the drift between halves."""
    edges = rising(time, wave, vdd / 2, SETTLE)
    if len(edges) < 3:
        return 0.0, 0.0
    periods = np.diff(edges)
    half = len(periods) // 2
    drift = abs(periods[:half].mean() - periods[half:].mean()) / periods.mean()
    return (len(edges) - 1) / (edges[-1] - edges[0]), drift


TABLE_HEADER = "code,vctrl_v,frequency_ghz"


def read_table(path):
    """The comment lines and {(code, vctrl): GHz} of a tuning sweep's CSV table.

    The table starts with one or more comment lines, then the header code,vctrl_v,frequency_ghz
    and a row for each code and window end.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path}: no tuning table")
    notes, table, header = [], {}, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            notes.append(line.lstrip("# ").strip())
            continue
        if not header:
            if line.strip() != TABLE_HEADER:
                raise ValueError(f"{path}:{number}: header is not {TABLE_HEADER}")
            header = True
            continue
        words = line.split(",")
        try:
            code, control, value = int(words[0]), float(words[1]), float(words[2])
        except (ValueError, IndexError):
            raise ValueError(f"{path}:{number}: garbled row {line!r}") from None
        if len(words) != 3 or not 0 <= code <= 31 or not value > 0 or (code, control) in table:
            raise ValueError(f"{path}:{number}: garbled row {line!r}")
        table[code, control] = value
    if not table:
        raise ValueError(f"{path}: no rows")
    return notes, table
