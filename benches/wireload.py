"""make wireload: the benches behind the oscillator, duty and loop rows at every corner, at the
corner's own wire load and at twice it, and the table of margins in build/wireload/record.md."""

import argparse
import concurrent.futures
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import record  # noqa: E402
from tyrinjectclock.summary import limit_text  # noqa: E402

CONFIG = "signoff/tyrinjectclock.toml"
BENCHES = ("loop", "osc", "duty", "inj")
SCALES = (1, 2)
FLOOR = 0.03
OUT = ROOT / "build/wireload"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def settings(path):
    """A configuration with its included files, lists joined and tables merged."""
    text = tomllib.loads(path.read_text())
    included = text.pop("include", [])
    parts = [settings(ROOT / name) for name in ([included] if isinstance(included, str) else included)]
    merged = {}
    for part in parts + [text]:
        for key, value in part.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            elif isinstance(value, dict) and isinstance(merged.get(key), dict):
                merged[key] = {**merged[key], **value}
            else:
                merged[key] = value
    return merged


def margin(value, row):
    """Distance of a figure to the row's limit as a share of the limit; negative where it fails."""
    shares = []
    if "min" in row:
        shares.append((value - row["min"]) / abs(row["min"]))
    if "max" in row:
        shares.append((row["max"] - value) / abs(row["max"]))
    return min(shares)


def pass_fail(row):
    """A 0/1 figure (locked, startup_ok) has no margin to speak of, only a pass or a fail."""
    return row.get("min") == 1 and "max" not in row and "unit" not in row


def verdict(value, row):
    """'fails', 'under 3%' or '' for a figure at twice the wire load."""
    if value is None:
        return "failed run"
    share = margin(value, row)
    if share < 0:
        return "fails"
    if not pass_fail(row) and share < FLOOR:
        return "under 3%"
    return ""


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


class Run:
    def __init__(self, bench, corner, scale):
        self.bench, self.corner, self.scale = bench, corner, scale
        self.cwire = scale * float(corner["params"]["cwire"])
        self.name = f"{bench}_{corner['name']}_{scale}x"
        self.folder = OUT / self.name
        self.status = None
        self.cpu = 0.0
        self.problems = []
        # (temperature or None for the corner's own run) -> figures
        self.places = {}

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner["name"],
                "--at", f"cwire={self.cwire:.6g}", "-j", "1", "--out", str(self.folder)]

    def start(self):
        log = OUT / f"{self.name}.log"
        with open(log, "w") as output:
            process = subprocess.Popen(self.command(), cwd=ROOT, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        self.status = os.waitstatus_to_exitcode(status)
        self.cpu = usage.ru_utime + usage.ru_stime
        (OUT / f"{self.name}.json").write_text(json.dumps({"status": self.status, "cpu": self.cpu}))
        return self

    def recall(self):
        """Status and CPU time of an earlier run, for --collect."""
        path = OUT / f"{self.name}.json"
        if path.exists():
            saved = json.loads(path.read_text())
            self.status, self.cpu = saved["status"], saved["cpu"]
        return self

    def collect(self):
        """Figures of every run folder, each checked for the wire load it was given."""
        # signoff sim also exits 1 for a row that is unmet or not judged at this corner, so the
        # exit status alone does not say that a bench failed
        base = self.folder / "spec" / self.bench
        folders = sorted(path for path in base.glob("*") if path.is_dir()) if base.exists() else []
        if not folders:
            self.problems.append("no run folder")
        for folder in folders:
            header = (folder / "header.spice") if (folder / "header.spice").exists() else folder / "run.sp"
            head = header.read_text() if header.exists() else ""
            given = re.search(rf"^\.param cwire=({NUMBER})", head, re.M)
            if not given or abs(float(given.group(1)) / self.cwire - 1) > 1e-6:
                self.problems.append(f"{folder.name}: cwire is not {self.cwire:.6g} in the header")
                continue
            for netlist in sorted(folder.glob("*.sp")) + sorted(folder.glob("*.spice")):
                if netlist != header and re.search(r"(?im)^\.param\b.*\bcwire\s*=",
                                                   netlist.read_text(errors="replace")):
                    self.problems.append(f"{folder.name}: {netlist.name} sets its own cwire")
            log = folder / "command.log" if (folder / "command.log").exists() else folder / "run.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            found = figures(text)
            last = (text.strip().splitlines() or ["no log"])[-1].strip()
            if not found or last.startswith(f"{self.bench}:"):
                self.problems.append(f"{folder.name}: {last}")
            temperature = float(re.search(rf"^\.temp ({NUMBER})", head, re.M).group(1))
            place = temperature if "_temp_" in folder.name else None
            self.places[place] = found
        return self

    def figure(self, name, temperature):
        """A figure at a row's temperature, or of the own run where temperature is None."""
        place = None if temperature is None else float(temperature)
        return self.places.get(place, {}).get(name)


def plan(config, benches, corners):
    runs = [Run(bench, corner, scale) for bench in benches for corner in config["corner"]
            if corner["name"] in corners for scale in SCALES]
    # the longest first, so that the last jobs to start are short
    weight = {"loop": 4, "osc": 3, "duty": 2, "inj": 1}
    return sorted(runs, key=lambda run: (-weight.get(run.bench, 0), run.corner["name"] != "ss"))


def rows_of(config, benches):
    rows = []
    for row in config.get("spec", []):
        bench = row["figure"].split(".")[0]
        if bench in benches:
            rows.append(row)
    return rows


def places_of(row, config, corners):
    """(corner, temperature) pairs where a row is judged; temperature None is the corner's own."""
    names = row.get("corners", [corner["name"] for corner in config["corner"]])
    temperatures = row.get("at", {}).get("temp", [None])
    return [(name, temperature) for name in names if name in corners
            for temperature in temperatures]


def number(value):
    return "failed" if value is None else f"{value:.4g}"


def share(value, row):
    if value is None:
        return ""
    if pass_fail(row):
        return "pass" if value >= row["min"] else "fail"
    return f"{100 * margin(value, row):+.1f}%"


def table(config, runs, corners, benches, started, wall, jobs):
    index = {(run.bench, run.corner["name"], run.scale): run for run in runs}
    temps = {corner["name"]: corner["temp"] for corner in config["corner"]}
    revision = record.commit()
    cpu = sum(run.cpu for run in runs) / 60
    lines = [record.first_line("wireload", "benches/wireload.py",
                               "the schematic, every one from a transistor bench", revision), "",
             f"The run started on {started:%Y-%m-%d} at {started:%H:%M} UTC with JOBS={jobs}: "
             f"{len(runs)} runs of `signoff sim`, {cpu:.0f} CPU-minutes and {wall / 60:.0f} "
             "minutes. A margin is the distance to the limit as a share of the limit, negative "
             "where the row fails, and a 0/1 row shows pass or fail.", "",
             "| row | limit | corner | temperature | 1x | margin | 2x | margin | at 2x |",
             "|---|---|---|---|---|---|---|---|---|"]
    marked, judged, table_rows = [], 0, []
    for row in rows_of(config, benches):
        bench, name = row["figure"].split(".")
        for corner, temperature in places_of(row, config, corners):
            judged += 1
            values = []
            for scale in SCALES:
                run = index.get((bench, corner, scale))
                values.append(run.figure(name, temperature) if run else None)
            cells = [text for value in values for text in (number(value), share(value, row))]
            flag = verdict(values[-1], row)
            if flag and row.get("stretch"):
                flag += " (stretch)"
            elif flag:
                marked.append((row["name"], corner, temperature, flag))
            place = temperature if temperature is not None else temps[corner]
            title = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines.append(f"| {title} | {limit_text(row)} | {corner} | {place:g} C | "
                         + " | ".join(cells) + f" | {flag} |")
            table_rows.append([row["name"], limit_text(row), corner, f"{place:g}",
                               *("" if value is None else f"{value:.6g}" for value in values),
                               *(share(value, row) for value in values), flag])
    lines.append("")
    if not judged:
        lines.append("No row of the chosen benches is judged at the chosen corners.")
    elif marked:
        lines.append("Rows that fail or keep under 3% at twice the wire load: " + ", ".join(
            f"{name} at {corner}" + (f" {temperature:g} C" if temperature is not None else "")
            for name, corner, temperature, _ in marked) + ".")
    else:
        lines.append("Every row keeps at least 3% at twice the wire load.")
    lines.append("")

    if "inj" in benches:
        names = []
        for run in runs:
            if run.bench == "inj":
                for name in run.places.get(None, {}):
                    if name not in names:
                        names.append(name)
        heads = [f"{corner} {scale}x" for corner in corners for scale in SCALES]
        lines += ["Injection bench figures (no rows):", "",
                  "| figure | " + " | ".join(heads) + " |",
                  "|---|" + "---|" * len(heads)]
        for name in names:
            cells = []
            for corner in corners:
                for scale in SCALES:
                    run = index.get(("inj", corner, scale))
                    cells.append(number(run.figure(name, None) if run else None))
            lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")

    lines += ["| run | cwire | CPU-minutes | status |", "|---|---|---|---|"]
    for run in sorted(runs, key=lambda run: (run.bench, run.corner["name"], run.scale)):
        status = "; ".join(run.problems) or "ran"
        lines.append(f"| {run.bench} {run.corner['name']} {run.scale}x | {run.cwire:.4g} F | "
                     f"{run.cpu / 60:.1f} | {status} |")
    return "\n".join(lines) + "\n", table_rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--bench", default=",".join(BENCHES))
    parser.add_argument("--corner", default="tt,ss,ff")
    parser.add_argument("--collect", action="store_true",
                        help="read the folders of an earlier run and run nothing")
    args = parser.parse_args()
    benches = args.bench.split(",")
    corners = args.corner.split(",")
    config = settings(ROOT / CONFIG)
    unknown = set(benches) - set(BENCHES) or set(corners) - {c["name"] for c in config["corner"]}
    if unknown:
        raise SystemExit(f"unknown bench or corner: {', '.join(sorted(unknown))}")

    runs = plan(config, benches, corners)
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    OUT.mkdir(parents=True, exist_ok=True)
    if not args.collect:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for done in concurrent.futures.as_completed([pool.submit(run.start) for run in runs]):
                run = done.result()
                print(f"{run.name}: exit {run.status}, {run.cpu / 60:.1f} CPU-minutes", flush=True)
    else:
        for run in runs:
            run.recall()
    wall = time.monotonic() - clock
    for run in runs:
        run.collect()
        for problem in run.problems:
            print(f"{run.name}: {problem}", flush=True)

    block, table_rows = table(config, runs, corners, benches, started, wall, args.jobs)
    (OUT / "record.md").write_text(block)
    record.write_csv(OUT / "wireload.csv",
                     ["row", "limit", "corner", "temperature_c", "value_1x", "value_2x", "margin_1x",
                      "margin_2x", "at_2x"], table_rows,
                     f"rows at the own and at twice the wire load, written by make wireload "
                     f"(benches/wireload.py) on commit {record.commit()}; a value is in the limit's unit")
    print(block)


if __name__ == "__main__":
    sys.exit(main())
