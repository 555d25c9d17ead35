"""make noise: the noise bench at every corner through signoff sim, and its record in build/noise."""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import record  # noqa: E402

CONFIG = "signoff/tyrinjectclock.toml"
CORNERS = ("ss", "ff", "tt")
SOURCES = ("oscillator", "injection", "loop", "detector", "buffer")
LABELS = {"oscillator": "oscillator", "injection": "injection", "loop": "tracking loop",
          "detector": "divider and detector", "buffer": "buffer"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCRIPT = "benches/noise_corners.py"


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run(corner, out):
    folder = out / "runs" / corner
    command = ["signoff", "sim", CONFIG, "noise", "--corner", corner, "-j", "1", "--out", str(folder)]
    with open(out / f"{corner}.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    result = {"status": os.waitstatus_to_exitcode(status), "cpu": usage.ru_utime + usage.ru_stime}
    (out / f"{corner}.json").write_text(json.dumps(result))
    return corner, result


def spectrum(path):
    """Frequency (Hz) and the one-sided S_phi (rad^2/Hz) columns that the noise bench writes."""
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    heads = lines[0].split()
    expected = ["frequency_hz", *SOURCES, "free_running"]
    if heads != expected:
        raise ValueError(f"{path}: columns {' '.join(heads)}, expected {' '.join(expected)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        cells = line.split()
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            values = []
        if len(values) != len(heads):
            raise ValueError(f"{path}: line {number} is not {len(heads)} numbers")
        rows.append(dict(zip(heads, values)))
    if not rows:
        raise ValueError(f"{path}: no spectrum")
    return rows


def collect(corner, out, result):
    """Figures and spectrum of one corner's run, or the reason it has none."""
    folder = out / "runs" / corner / "spec" / "noise" / corner
    log = folder / "command.log"
    entry = {"corner": corner, "cpu": result.get("cpu"), "figures": {}, "spectrum": None,
             "failure": None}
    if not log.exists():
        entry["failure"] = f"no {log.relative_to(ROOT) if log.is_relative_to(ROOT) else log}"
        return entry
    text = log.read_text(errors="replace")
    entry["figures"] = found = figures(text)
    wanted = ["rj_rms_ps", "linearity_worst_ratio"] + [f"rj_{name}_ps" for name in SOURCES]
    missing = [name for name in wanted if name not in found]
    if result.get("status") or missing:
        last = (text.strip().splitlines() or ["empty log"])[-1].strip()
        entry["failure"] = (f"signoff sim exited {result.get('status')}; " if result.get("status")
                            else "") + (f"no {', '.join(missing)}; " if missing else "") + last
        return entry
    try:
        entry["spectrum"] = spectrum(folder / "phase_noise.txt")
    except (OSError, ValueError, IndexError) as failure:
        entry["failure"] = str(failure)
    return entry


def level(value):
    """L(f) in dBc/Hz from a one-sided S_phi."""
    return f"{10 * math.log10(max(value, 1e-30) / 2):.2f}"


def write(entries, out, revision):
    heads = ["corner", "total", "oscillator", "injection", "tracking loop",
             "divider and detector", "buffer", "worst kick ratio", "CPU", "status"]
    rows, table = [], []
    for entry in entries:
        found = entry["figures"]
        values = [found.get(f"rj_{name}_ps") for name in ("rms", *SOURCES)]
        ratio = found.get("linearity_worst_ratio")
        cpu = entry["cpu"]
        status = "failed: " + entry["failure"] if entry["failure"] else "ran"
        shown = [f"{value:.2f} ps" if value is not None else "none" for value in values]
        table.append([entry["corner"], *shown, f"{ratio:.3f}" if ratio is not None else "none",
                      f"{cpu / 60:.1f} CPU-minutes" if cpu is not None else "not run", status])
        rows.append([entry["corner"], *("" if value is None else f"{value:.4f}" for value in values),
                     "" if ratio is None else f"{ratio:.4f}",
                     "" if cpu is None else f"{cpu / 60:.2f}", status])
    record.write_csv(out / "noise_by_source.csv",
                     ["corner", "total_ps", *(f"{name}_ps" for name in SOURCES),
                      "worst_kick_ratio", "cpu_minutes", "status"], rows,
                     f"random jitter by source, written by make noise ({SCRIPT}) on commit {revision}")

    plotted = []
    for entry in entries:
        if entry["spectrum"] is None:
            continue
        name = f"phase_noise_{entry['corner']}.csv"
        columns = ["frequency_hz", *(f"{source}_dbc_hz" for source in SOURCES), "total_dbc_hz",
                   "free_running_dbc_hz"]
        lines = []
        for point in entry["spectrum"]:
            total = sum(point[source] for source in SOURCES)
            lines.append([f"{point['frequency_hz']:.6e}", *(level(point[source]) for source in SOURCES),
                          level(total), level(point["free_running"])])
        record.write_csv(out / name, columns, lines,
                         f"phase noise L(f) in lock at 4.0 GHz by source, {entry['corner']}, "
                         f"written by make noise ({SCRIPT}) on commit {revision}")
        plotted.append(name)

    cpu = sum(entry["cpu"] or 0 for entry in entries) / 60
    lines = [
        record.first_line("noise", SCRIPT, "the model, shaping sensitivities and device noise "
                          "simulated on the schematic", revision),
        "",
        "Random jitter from 10 kHz to 100 MHz at 4.0 GHz without reference noise, by source, from "
        f"the noise bench through `signoff sim`, one run a corner ({cpu:.1f} CPU-minutes in all). "
        "The worst kick ratio is the largest edge shift of a kick of twice the charge over twice "
        "the small kick's shift.",
        "",
        record.markdown(heads, table),
        "",
        "The same table is in `noise_by_source.csv`.",
    ]
    if plotted:
        lines += ["", "The phase noise L(f) in dBc/Hz by source, with the total and the free-running "
                  "oscillator core, is in " + ", ".join(f"`{name}`" for name in plotted) + "."]
    (out / "record.md").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--out", default="build/noise")
    parser.add_argument("--collect", action="store_true",
                        help="write the record from the folders of the last run and run nothing")
    options = parser.parse_args()
    corners = options.corner.split(",")
    unknown = sorted(set(corners) - set(CORNERS))
    if unknown:
        sys.exit(f"noise: unknown corner {', '.join(unknown)}; the corners are {', '.join(CORNERS)}")
    out = ROOT / options.out
    revision = record.commit()

    results = {}
    if options.collect:
        for corner in corners:
            saved = out / f"{corner}.json"
            if not saved.exists():
                sys.exit(f"noise: {saved} is missing; run make noise first")
            results[corner] = json.loads(saved.read_text())
    else:
        out.mkdir(parents=True, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
            for corner, result in pool.map(lambda name: run(name, out), corners):
                results[corner] = result
                print(f"noise {corner}: exit {result['status']}, {result['cpu'] / 60:.1f} "
                      f"CPU-minutes", flush=True)

    entries = [collect(corner, out, results[corner]) for corner in corners]
    write(entries, out, revision)
    print((out / "record.md").read_text())
    failed = [entry["corner"] for entry in entries if entry["failure"]]
    if failed:
        sys.exit(f"noise: no estimate at {', '.join(failed)}; see {options.out}/record.md")


if __name__ == "__main__":
    main()
