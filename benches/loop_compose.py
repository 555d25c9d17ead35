#!/usr/bin/env python3
"""Closed-loop deck with any mix of behavioural and transistor blocks, and its per-cycle table.

compose: python3 loop_compose.py deck DECK [--real pfd,divider,...] [options]
analyse: python3 loop_compose.py table DATA [--period 4n] [--settle 10]
"""

import argparse
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock.sources import Clock  # noqa: E402

PDK = pathlib.Path(os.environ["PDK_ROOT"]) / "asap7"
BLOCKS = ["ico", "band_dac", "vtoi", "bias", "divider", "retimer", "edge_latch", "pulse_gen",
          "pulse_latch", "replica_load", "pfd", "charge_pump", "out_buffer", "ref_buffer"]
CORNERS = {
    "tt": dict(model="7nm_TT.pm", vdd=0.700, temp=25, scale=1.00, cwire="0.15f"),
    "ss": dict(model="7nm_SS.pm", vdd=0.665, temp=125, scale=1.15, cwire="0.1725f"),
    "ff": dict(model="7nm_FF.pm", vdd=0.735, temp=-40, scale=0.85, cwire="0.1275f"),
}
SAVED = ["outp", "ref_edge", "div_edge", "vctrl", "inj", "up", "dn", "xico.ramp_a"]


def subckt(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends\s*$", text, re.S | re.M | re.I)
    if not found:
        raise SystemExit(f"no behavioural {name}")
    return found.group(0)


def blocks(real, overrides):
    behavioural = (ROOT / "benches/behavioural.sp").read_text()
    head = [line for line in behavioural.splitlines() if line.startswith((".param", ".func"))]
    for name, value in overrides.items():
        head = [re.sub(rf"\b{name}=\S+", f"{name}={value}", line) for line in head]
    out = head[:]
    for name in BLOCKS:
        if name in real:
            out.append(f".include {ROOT}/ip/{name}.sp")
        else:
            out.append(subckt(behavioural, name))
    out.append(f".include {ROOT}/ip/loop_filter.sp")
    out.append(f".include {ROOT}/ip/tyrinjectclock.sp")
    return "\n".join(out) + "\n"


def code_sources(band):
    return "\n".join(f"Vb{bit} b{bit} 0 {{{'vdd' if band >> bit & 1 else 0}}}" for bit in range(5))


def deck(args):
    corner = CORNERS[args.corner]
    real = set(filter(None, args.real.split(",")))
    transistors = bool(real & set(BLOCKS))
    period = 1 / args.fref
    first = args.first_edge
    if first is None:
        first = 20 * period
    stop = args.stop or first + args.cycles * period
    lines = [f"closed loop, {args.corner}, transistor blocks: {','.join(sorted(real)) or 'none'}"]
    if transistors:
        lines += [f".include {PDK}/models/ngspice/{corner['model']}", ".option rshunt=1e9",
                  f".include {ROOT}/benches/drivers.sp"]
    lines += [f".temp {corner['temp']}",
              f".param vdd={corner['vdd']} rscale={corner['scale']} cscale={corner['scale']} "
              f"cwire={corner['cwire']}",
              blocks(real, dict(item.split("=") for item in args.param))]
    for extra in args.include:
        lines.append(f".include {pathlib.Path(extra).resolve()}")
    # reference from a source without breakpoints, squared by the bench's own buffer where the
    # deck has transistor models, else straight into the behavioural ref_buffer
    reference = Clock(args.fref, first, edge=20e-12)
    node = "ref_src" if transistors else "ref_in"
    lines += ["Vdd vdd 0 {vdd}",
              reference.gated_source("ref", node, corner["vdd"])]
    if transistors:
        lines.append("xref_drive ref_src ref_in vdd 0 bench_buffer")
    lines += [code_sources(args.band),
              f"Vr16 ratio16 0 {{{'vdd' if args.ratio == 16 else 0}}}",
              f"Vinj inj_en 0 {{{'vdd' if args.inj else 0}}}",
              "Vbias bias_en 0 {vdd}",
              "Vhl hold_low 0 0",
              "Vhm hold_mid 0 0",
              "Vhh hold_high 0 0",
              "xdut ref_in clk_out div4 phase_ok b0 b1 b2 b3 b4 ratio16 inj_en bias_en "
              "hold_low hold_mid hold_high vdd 0 tyrinjectclock",
              "Cload clk_out 0 20f",
              "Cdiv4 div4 0 1f"]
    if args.step_integral:
        # the injection-on current step charges C1 alone, leaving the proportional kick at 40 uA
        lines.append(f"Bstep xdut.xloop_filter.nz 0 i = -{args.step_integral}*hi(v(inj_en))"
                     "*(hi(v(xdut.up))-hi(v(xdut.dn)))")
    if args.force is not None:
        # open loop: vctrl held by a source for calibration runs
        lines.append(f"Vforce xdut.vctrl 0 {args.force}")
    ic = [f"v(xdut.vctrl)={args.vctrl}", f"v(xdut.xloop_filter.nz)={args.vctrl}"]
    ic += args.ic
    lines.append(".ic " + " ".join(ic))
    saved = " ".join(f"v(xdut.{name})" for name in SAVED + args.save)
    lines += [".options method=trap",
              f".tran {args.step} {stop:.6e} 0 {args.step} uic",
              ".control",
              f"save {saved}",
              "run",
              "rusage time",
              f"wrdata {args.data} {saved}",
              ".endc",
              ".end"]
    pathlib.Path(args.deck).write_text("\n".join(lines) + "\n")


def crossings(t, v, level, rising=True):
    if rising:
        index = np.where((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.where((v[:-1] >= level) & (v[1:] < level))[0]
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


def table(args):
    data = np.loadtxt(args.data)
    t = data[:, 0]
    columns = {name: data[:, 2 * k + 1] for k, name in enumerate(SAVED)}
    level = args.vdd / 2
    outp = crossings(t, columns["outp"], level)
    ref = crossings(t, columns["ref_edge"], level)
    div = crossings(t, columns["div_edge"], level)
    inj = crossings(t, columns["inj"], level)
    ramp_start = crossings(t, columns["outp"], level)
    half = args.period / args.ratio / 2
    rows = []
    for k in range(len(ref) - 1):
        start, stop = ref[k], ref[k + 1]
        # window shifted by half an oscillator period, so a phase pull-in is not read as a slip
        count = int(np.sum((outp >= start - half) & (outp < stop - half)))
        near = div[np.argmin(abs(div - start))] if len(div) else np.nan
        error = near - start
        vctrl = float(np.interp(start, t, columns["vctrl"]))
        landing = np.nan
        pulses = inj[(inj > start - args.period) & (inj <= stop)]
        if len(pulses):
            pulse = pulses[0] if pulses[0] > start - args.period / 2 else pulses[-1]
            before = ramp_start[ramp_start <= pulse + args.period / 64]
            after = ramp_start[ramp_start > pulse]
            # nearest outp rise: negative means the pulse came before ramp_a started
            candidates = [pulse - x for x in (before[-1:] if len(before) else [])]
            candidates += [pulse - x for x in (after[:1] if len(after) else [])]
            landing = min(candidates, key=abs) if candidates else np.nan
        rows.append((k, start, count, error, vctrl, landing))
    print(" cyc   t_ref/ns count  err/ps  vctrl/V  inj-ramp/ps")
    for k, start, count, error, vctrl, landing in rows:
        print(f"{k:4d} {start * 1e9:10.3f} {count:5d} {error * 1e12:7.1f} {vctrl:8.4f} "
              f"{landing * 1e12:9.1f}")
    last = rows[-args.settle:]
    locked = (len(rows) >= args.settle
              and all(row[2] == args.ratio for row in last)
              and all(abs(row[3]) < 30e-12 for row in last))
    drift = (last[-1][4] - last[0][4]) if last else np.nan
    settled = np.nan
    for k in range(len(rows)):
        tail = rows[k:]
        if all(row[2] == args.ratio and abs(row[3]) < 30e-12 for row in tail):
            settled = rows[k][0]
            break
    print(f"locked = {int(locked)}")
    print(f"settle_cycle = {settled}")
    print(f"vctrl_drift_last = {drift * 1e3:.2f} mV")
    print(f"err_last_mean = {np.mean([row[3] for row in last]) * 1e12:.2f} ps")
    print(f"err_last_pp = {np.ptp([row[3] for row in last]) * 1e12:.2f} ps")
    print(f"inj_last_mean = {np.nanmean([row[5] for row in last]) * 1e12:.2f} ps")


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    make = sub.add_parser("deck")
    make.add_argument("deck")
    make.add_argument("--real", default="")
    make.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    make.add_argument("--fref", type=float, default=250e6)
    make.add_argument("--ratio", type=int, default=16, choices=(12, 16))
    make.add_argument("--band", type=int, default=6)
    make.add_argument("--vctrl", type=float, default=0.25)
    make.add_argument("--inj", type=int, default=1)
    make.add_argument("--first-edge", type=float, default=None)
    make.add_argument("--cycles", type=int, default=48)
    make.add_argument("--step", default="1p")
    make.add_argument("--data", default="loop.txt")
    make.add_argument("--ic", action="append", default=[])
    make.add_argument("--include", action="append", default=[])
    make.add_argument("--save", action="append", default=[])
    make.add_argument("--force", type=float, default=None)
    make.add_argument("--param", action="append", default=[])
    make.add_argument("--step-integral", default="")
    make.add_argument("--stop", type=float, default=None)
    check = sub.add_parser("table")
    check.add_argument("data")
    check.add_argument("--vdd", type=float, default=0.7)
    check.add_argument("--period", type=float, default=4e-9)
    check.add_argument("--ratio", type=int, default=16)
    check.add_argument("--settle", type=int, default=10)
    args = parser.parse_args()
    deck(args) if args.command == "deck" else table(args)


if __name__ == "__main__":
    sys.exit(main())
