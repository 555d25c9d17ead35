"""Duty bench: ico into out_buffer and the serializer tree's first level, 20 threshold mismatch seeds.

The duty cycle is taken at clk_out, the out_buffer output that is the tree's input.
The tree is serializer_load_lite: its first level of kit INVx4 cells is the real one,
and at ss clk_out's edges came within 0.1 ps and its duty within 0.001% of the full tree's.
"""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import mismatch, ngspice  # noqa: E402

SEEDS = range(1, 21)
TARGET = 4.0e9
TOLERANCE = 0.005
START = 400e-6
TRICKLES = (0.02, 0.03, 0.05)
TRIES = 6
KIT = ("INVx4_ASAP7_75t_R", "BUFx2_ASAP7_75t_R")
SETTLE = 0.6e-9
STOP = 2.2e-9
SEARCH_STOP = 2.0e-9
CELLS = ("ico", "out_buffer")

CIRCUIT = """
.include {kit}
.include {load}
vsupply vdd 0 {{vdd}}
vtree vtree 0 {{vdd}}

* enable through a kit buffer, raised after the operating point
venable enable_in 0 pulse(0 {{vdd}} 50p 20p 20p 1 2)
xenable 0 vdd enable_in bias_en BUFx2_ASAP7_75t_R

* ideal bench tuning current, a trickle until the enable as the bias gives; no injection
itune itune 0 pulse({trickle} {current} 50p 20p 20p 1 2)
xico itune 0 bias_en outp outn vdd 0 ico

* outp drives the buffer into the tree, outn an equal dummy
xbuffer outp clk_out vdd 0 out_buffer
xtree clk_out vtree 0 serializer_load_lite
xbuffer_n outn dummy_out vdd 0 out_buffer
xtree_n dummy_out vtree 0 serializer_load_lite

.tran 1p {stop} 0 1p
.control
option method=trap
run
wrdata {table} v(outp) v(clk_out)
.endc
"""


def kit_cells(where, names, present):
    """The named kit cells not already in the netlist, with devices as OSDI instances."""
    source = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7/netlist/asap7sc7p5t_28_R.sp"
    wanted = {name.lower() for name in names} - present
    lines, keep = [], False
    for line in source.read_text().split("\n"):
        match = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if match:
            name = match.group(1).lower()
            keep = name in wanted or (name.startswith("pm_") and name[3:].split("%")[0] in wanted)
        if keep:
            if line.startswith(("M", "m")):
                line = "N" + re.sub(r"(?i)\sw=\S+", "", line)
            lines.append(line)
        if line.lower().startswith(".ends"):
            keep = False
    path = where / "duty_kit.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def crossings(time, wave, level, rising):
    above = wave >= level
    index = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (
        wave[index + 1] - wave[index])


def duty_and_frequency(time, wave, vdd):
    """Mean duty cycle in percent and mean frequency over whole cycles after settling."""
    keep = time > SETTLE
    rises = crossings(time[keep], wave[keep], vdd / 2, True)
    falls = crossings(time[keep], wave[keep], vdd / 2, False)
    if len(rises) < 4:
        raise ngspice.SimulationError(f"only {len(rises)} rising edges after {SETTLE} s")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise ngspice.SimulationError(f"{len(inside)} falling edges in the cycle at {start:.4g} s")
        highs.append((inside[0] - start) / (stop - start))
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    return 100 * float(np.mean(highs)), frequency


def simulate(name, netlist, current, stop, vdd, paths):
    table = f"{name}.txt"
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    # the operating point can fail to converge at one trickle and not at the next
    for attempt, trickle in enumerate(TRICKLES):
        try:
            ngspice.run(name, CIRCUIT.format(kit=paths["kit"], load=paths["load"],
                                             current=f"{current:.6g}", trickle=f"{current * trickle:.6g}",
                                             stop=stop, table=table))
            break
        except ngspice.SimulationError as failure:
            if attempt == len(TRICKLES) - 1:
                raise
            print(f"{name}: trickle {trickle} failed ({failure}), retried", flush=True)
    time, (outp, clk_out) = ngspice.read_table(ngspice.folder() / table, 2)
    return duty_and_frequency(time, outp, vdd), duty_and_frequency(time, clk_out, vdd)


def main():
    corner = ngspice.corner()
    where = ngspice.folder()
    base = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    text = base.read_text()
    present = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    missing = [cell for cell in CELLS if cell not in present]
    if missing:
        raise ngspice.SimulationError(f"the netlist has no {', '.join(missing)}")
    paths = {"kit": kit_cells(where, KIT, present), "load": ROOT / "benches/serializer_load.sp"}

    # tuning current for 4.0 GHz without mismatch, by secant steps on frequency
    currents, frequencies = [START], []
    for attempt in range(TRIES):
        _, (_, frequency) = simulate(f"duty_search{attempt}", base, currents[-1], SEARCH_STOP,
                                     corner["vdd"], paths)
        frequencies.append(frequency)
        if abs(frequency / TARGET - 1) < TOLERANCE:
            break
        if len(currents) == 1:
            currents.append(currents[-1] * TARGET / frequency)
        else:
            slope = (frequencies[-1] - frequencies[-2]) / (currents[-1] - currents[-2])
            currents.append(currents[-1] + (TARGET - frequencies[-1]) / slope)
        if not 5e-6 < currents[-1] < 2e-3:
            raise ngspice.SimulationError(f"the tuning current search left range at {currents[-1]:.3g} A")
    else:
        raise ngspice.SimulationError(f"no tuning current gives {TARGET / 1e9} GHz in {TRIES} runs")
    current = currents[-1]

    (outp_nominal, _), (duty_nominal, frequency_nominal) = simulate(
        "duty_nominal", base, current, STOP, corner["vdd"], paths)
    duties, outp_duties = [], []
    for seed in SEEDS:
        changed, _ = mismatch.add_threshold_mismatch(text, CELLS, seed)
        netlist = where / f"duty_cells_{seed}.spice"
        netlist.write_text(changed)
        (outp_duty, _), (duty, _) = simulate(f"duty_seed{seed}", netlist, current, STOP,
                                             corner["vdd"], paths)
        duties.append(duty)
        outp_duties.append(outp_duty)
        print(f"seed {seed}: clk_out {duty:.3f}%, outp {outp_duty:.3f}%", flush=True)
    os.environ["SIGNOFF_NETLIST"] = str(base)

    print(f"itune_ua = {current * 1e6:.4g}")
    print(f"frequency_ghz = {frequency_nominal / 1e9:.5g}")
    print(f"duty_nominal_pct = {duty_nominal:.4f}")
    print(f"duty_outp_nominal_pct = {outp_nominal:.4f}")
    print(f"duty_outp_min_pct = {min(outp_duties):.4f}")
    print(f"duty_outp_max_pct = {max(outp_duties):.4f}")
    print(f"duty_min_pct = {min(duties):.4f}")
    print(f"duty_max_pct = {max(duties):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"duty: {failure}", file=sys.stderr)
        sys.exit(1)
