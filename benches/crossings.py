"""make crossings: each block's shortest bench once at the corner crossings, and its record in
build/crossings."""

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

CONFIG = "signoff/tyrinjectclock.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

CASES = {
    "ss_cold": ("ss", {"temp": "-40"}, "ss, -40 C"),
    "ff_hot_low": ("ff", {"temp": "125", "vdd": "0.665"}, "ff, 125 C, 0.665 V"),
    "ss_passives_low": ("ss", {"rscale": "0.85", "cscale": "0.85"}, "ss, R and C x0.85"),
    "ff_passives_high": ("ff", {"rscale": "1.15", "cscale": "1.15"}, "ff, R and C x1.15"),
}

# bench, the blocks it stands for, the passive scales signoff accepts for it, and its figures
# (figure, specification row, the value the bench's own check wants). signoff sets a parameter
# on a deck only where the deck's own text names it, so a deck whose scales live in its cells
# alone gets its passive cases from rescaled().
BENCHES = [
    ("inj", ("ico", "band_dac", "vtoi", "bias", "ref_buffer"), ("rscale", "cscale"), [
        ("code", None, None),
        ("vctrl", None, None),
        ("freq_ghz", None, None),
        ("t_p_ps", None, None),
        ("beta", None, None),
        ("d0_ps", None, None),
        ("d_early_ps", None, None),
        ("inj_monotonic", None, None),
    ]),
    ("divider_top", ("divider", "retimer"), ("rscale", "cscale"), [
        ("divider_top_ok", "divider_top", 1),
        ("divider_top_ghz", "osc_fmax", None),
        ("divider_top_spread_pct", None, None),
        ("divout16_count_min", None, None),
        ("divout12_count_min", None, None),
    ]),
    ("pulse", ("pulse_gen", "pulse_latch", "replica_load", "edge_latch"), ("cscale",), [
        ("pulse_width_ps", None, None),
        ("pulse_peak_pct", None, None),
        ("pulse_latency_ps", None, None),
        ("pulse_cut_ps", None, None),
        ("pulse_off_mv", None, None),
        ("replica_set_ps", None, None),
        ("latch_set_edge_ps", None, None),
        ("latch_clear_ps", None, None),
        ("latch_swing_pct", None, None),
    ]),
    ("pfd", ("pfd",), ("rscale", "cscale"), [
        ("pfd_ok", "pfd_both_signs", 1),
        ("phase_ok_cold_20_late", None, 1),
        ("phase_ok_cold_30_late", None, 0),
        ("phase_ok_cold_20_early", None, 1),
        ("phase_ok_cold_30_early", None, 0),
        ("window_ps_late", None, None),
        ("window_ps_early", None, None),
        ("set_pulse_ps", None, None),
        ("reset_pulse_ps", None, None),
    ]),
    ("pump", ("charge_pump", "loop_filter"), (), [
        ("cp_mismatch_inj0_max_pct", None, None),
        ("cp_mismatch_inj1_max_pct", None, None),
        ("cp_leak_max_na", None, None),
        ("clamp_low_ns", None, None),
        ("clamp_high_ns", None, None),
        ("clamp_mid_ns", None, None),
        ("clamp_mid_error_mv", None, None),
    ]),
    ("buffer", ("out_buffer",), ("cscale",), [
        ("duty_pct", None, None),
        ("rise_ps", None, None),
        ("fall_ps", None, None),
        ("delay_ps", None, None),
        ("ref_rise_ps", None, None),
        ("ref_fall_ps", None, None),
        ("ref_skew_rise_ps", None, None),
        ("ref_skew_fall_ps", None, None),
    ]),
]

# the longest runs go first so that the jobs end together
LONGEST_FIRST = ("buffer", "pulse", "divider_top", "pfd", "pump", "inj")


def configuration():
    """The configuration's tables with those of the files it includes."""
    tables, pending = [], [ROOT / CONFIG]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        if "include" in data:
            pending.append(ROOT / data["include"])
        tables.append(data)
    return tables


def limits():
    """Each specification row's min and max."""
    return {row["name"]: (row.get("min"), row.get("max"))
            for data in configuration() for row in data.get("spec", [])}


def corners():
    return {corner["name"]: corner for data in configuration() for corner in data.get("corner", [])}


def figures(text):
    """The 'name = number' lines of a run log; a later line under a name wins."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def meets(value, bounds):
    low, high = bounds
    return (low is None or value >= low) and (high is None or value <= high)


def arguments(bench, case):
    corner, settings, _ = CASES[case]
    passives = next(entry[2] for entry in BENCHES if entry[0] == bench)
    wanted = [(name, value) for name, value in settings.items()
              if name not in ("rscale", "cscale") or name in passives]
    if not wanted:
        return None
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    for name, value in wanted:
        command += ["--at", f"{name}={value}"]
    return command


def rescaled(bench, case, where):
    """A passive case of a deck that signoff takes neither scale for: the deck that signoff wrote
    for the other crossing of the same process, run again by ngspice with the corner's own
    temperature and supply and the crossed scales."""
    corner, settings, _ = CASES[case]
    source = next(name for name, (other, changes, _) in CASES.items()
                  if other == corner and "rscale" not in changes)
    decks = sorted((where / f"{bench}-{source}").glob(f"spec/{bench}/*/run.sp"))
    if not decks:
        return {"figures": {}, "cpu": 0.0, "failure": f"no deck from the {source} run"}
    folder = where / f"{bench}-{case}"
    folder.mkdir(parents=True, exist_ok=True)
    values = {"temp": corners()[corner]["temp"], "vdd": corners()[corner]["vdd"], **settings}
    text = decks[0].read_text()
    text, count = re.subn(r"(?m)^\.temp .*$", f".temp {values['temp']}", text)
    for name in ("vdd", "rscale", "cscale"):
        text, found = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={values[name]}", text)
        count = min(count, found)
    if not count:
        return {"figures": {}, "cpu": 0.0, "failure": "the deck holds no .temp or .param line to set"}
    (folder / "run.sp").write_text(text)
    (folder / "cells.spice").write_text((decks[0].parent / "cells.spice").read_text())
    (folder / ".spiceinit").write_text((where / f"{bench}-{source}/spice/.spiceinit").read_text())
    with open(folder / "run.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / "run.log").read_text(errors="replace")
    bad = [line.strip() for line in log.splitlines()
           if re.search(r"\berror\b|timestep too small|aborted", line, re.I)]
    failure = None
    if os.waitstatus_to_exitcode(status) != 0 or bad:
        failure = (bad or ["ngspice exited with an error"])[0]
    return {"figures": figures(log), "cpu": usage.ru_utime + usage.ru_stime, "failure": failure,
            "rescaled": source}


def run(bench, case, where):
    """One bench at one crossing in its own folder; its figures, CPU seconds and any failure."""
    command = arguments(bench, case)
    if command is None:
        return rescaled(bench, case, where)
    out = where / f"{bench}-{case}"
    command += ["--out", str(out.relative_to(ROOT))]
    log = where / f"{bench}-{case}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        _, _, usage = os.wait4(process.pid, 0)
    found = {}
    for path in sorted(out.glob(f"spec/{bench}/*/*.log")):
        if path.name in ("run.log", "command.log"):
            found.update(figures(path.read_text(errors="replace")))
    return {"figures": found, "cpu": usage.ru_utime + usage.ru_stime,
            "failure": failure(log.read_text(errors="replace"), found)}


def failure(output, found):
    """What stopped a signoff run, from its output, or None where it printed its figures.

    signoff also exits non-zero where a row is missed, so the exit status alone says nothing.
    """
    lines = [line for line in output.splitlines() if line.strip()]
    if not lines:
        return "no output"
    first = re.sub(r"^\S+ \S+[^:]*: ", "", lines[0])
    if found and re.match(r"\w+=\S", first):
        return None
    return re.sub(r" and \d+ more; see .*$", "", first)


def judge(value, row, expected, rows):
    """'miss' where a row is not met, 'fail' where the bench's own check is not, else None."""
    if row and not meets(value, rows[row]):
        return "miss"
    if expected is not None and value != expected:
        return "fail"
    return None


def cell(result, figure, rows):
    name, row, expected = figure
    if name not in result["figures"]:
        return "none"
    value = result["figures"][name]
    verdict = judge(value, row, expected, rows)
    return f"**{value:.4g}** {verdict}" if verdict else f"{value:.4g}"


def status(result, entry, rows):
    if result["failure"]:
        return "run failed"
    found = result["figures"]
    bad = [name for name, row, expected in entry[3]
           if name in found and judge(found[name], row, expected, rows)]
    missing = [name for name, _, _ in entry[3] if name not in found]
    if bad:
        return ", ".join(bad) + " off"
    if missing:
        return "no " + ", ".join(missing)
    return "works"


LEFT_OUT = {
    "inj": "The oscillator runs at one code near 4.0 GHz. The band sweep (lowest frequency and "
           "band overlap), the slope-enhancement ratio, the start from both ramps high and the "
           "DAC mismatch are left out. The `osc` bench holds its rows at -40 C and 125 C at every "
           "corner in CI, which covers the slow and cold case of the sweep.",
    "divider_top": "Both ratios at code 31 and the window top, the oscillator's highest "
                   "frequency. The divider deck's starts from arbitrary states and its replica "
                   "checks are left out, since that deck took 659 s of CPU at ss and -40 C "
                   "against 113 s for this bench.",
    "pulse": "Nothing.",
    "pfd": "Nothing.",
    "pump": "Nothing.",
    "buffer": "Nothing. The deck measures ref_buffer as well.",
}


def head():
    return record.commit(ROOT)


def figures_csv(path, results, commit):
    """Every figure of every case, with the row it meets and the failure of its run."""
    rows = []
    for bench, _, _, figures in BENCHES:
        if not all((bench, case) in results for case in CASES):
            continue
        for name, row, _ in figures:
            rows.append([bench, name, row or ""] + [
                "" if results[bench, case]["figures"].get(name) is None
                else f"{results[bench, case]['figures'][name]:.6g}" for case in CASES])
        rows.append([bench, "failure", ""] + [results[bench, case]["failure"] or "" for case in CASES])
        rows.append([bench, "cpu_s", ""] + [f"{results[bench, case]['cpu']:.0f}" for case in CASES])
    record.write_csv(path, ["bench", "figure", "row", *CASES], rows,
                     f"figures of the corner crossings, written by make crossings "
                     f"(benches/crossings.py) on commit {commit}; an empty cell has no figure")


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def table(results, started, elapsed, cpu, jobs, commit, written=None, reruns=()):
    rows = limits()
    benches = [entry for entry in BENCHES if all((entry[0], case) in results for case in CASES)]
    labels = [label for _, _, label in CASES.values()]
    lines = [
        f"Written by `make crossings` (`benches/crossings.py`) on commit {written or commit}. "
        "The figures are from the schematic.",
        "",
        "The specification's ranges allow three crossings that the corner table leaves out: slow",
        "devices at -40 C, fast devices at 125 C and 0.665 V, and the ideal resistors and capacitors",
        "at the opposite spread to the devices (rscale = cscale = 0.85 with ss, 1.15 with ff). Each",
        "block's shortest bench is run once in each of these four cases, outside CI, on the",
        "schematic. The wire loads keep their corner's value.",
        "",
        f"The run below was made at commit {commit} on {started:%Y-%m-%d %H:%M} UTC with {plural(jobs, 'job')} and took "
        f"{cpu / 60:.1f} CPU-minutes and {elapsed / 60:.1f} minutes."
        + "".join(f" The {' and '.join(rerun['benches'])} "
                  f"{'bench was' if len(rerun['benches']) == 1 else 'benches were'} run again at "
                  f"commit {rerun['commit']} on "
                  f"{datetime.datetime.fromisoformat(rerun['started']):%Y-%m-%d %H:%M} UTC with "
                  f"{plural(rerun['jobs'], 'job')} and took {rerun['cpu'] / 60:.1f} CPU-minutes "
                  f"and {rerun['elapsed'] / 60:.1f} minutes." for rerun in reruns)
        + (f" The table was written again from the saved results at commit {written}."
           if written and written != commit else ""),
        "",
        "## Cases",
        "",
        "| case | signoff arguments |",
        "|---|---|",
    ]
    for corner, settings, label in CASES.values():
        lines.append(f"| {label} | `--corner {corner} "
                     + " ".join(f"--at {name}={value}" for name, value in settings.items()) + "` |")
    lines += [
        "",
        "`--at` sets one parameter and is given once for each. signoff sets a parameter on a deck",
        "only where the deck's own text names it. The pulse and buffer decks name cscale alone, and",
        "their cells hold no scaled resistor. The pump deck names neither scale, although the",
        "loop_filter cell holds both, so its passive cases are run by ngspice on the deck that",
        "signoff wrote for the other case of the same process, with its temperature and supply set",
        "back to the corner's and both scales crossed.",
        "",
        "## Benches",
        "",
        "| bench | blocks | left out |",
        "|---|---|---|",
    ]
    for entry in benches:
        lines.append(f"| {entry[0]} | {', '.join(entry[1])} | {LEFT_OUT[entry[0]]} |")
    lines += [
        "",
        "## Results",
        "",
        "A block works where its bench ran and every figure below met its row and its bench's own",
        "check. A figure in bold misses its specification row (miss) or the value that its bench's",
        "own check wants (fail).",
        "",
        "| block | bench | " + " | ".join(labels) + " |",
        "|---|---|" + "---|" * len(CASES),
    ]
    for entry in benches:
        for block in entry[1]:
            states = [status(results[entry[0], case], entry, rows) for case in CASES]
            lines.append(f"| {block} | {entry[0]} | " + " | ".join(states) + " |")
    for entry in benches:
        bench = entry[0]
        lines += ["", f"### {bench}", "",
                  "| figure | row | " + " | ".join(labels) + " |",
                  "|---|---|" + "---|" * len(CASES)]
        for figure in entry[3]:
            values = [cell(results[bench, case], figure, rows) for case in CASES]
            lines.append(f"| {figure[0]} | {figure[1] or ''} | " + " | ".join(values) + " |")
        failures = [results[bench, case]["failure"] or "" for case in CASES]
        if any(failures):
            lines.append("| failure | | " + " | ".join(text.replace("|", "/") for text in failures)
                         + " |")
        runs = ["signoff sim" if "rescaled" not in results[bench, case]
                else f"ngspice, {CASES[results[bench, case]['rescaled']][2]} deck"
                for case in CASES]
        lines.append("| run | | " + " | ".join(runs) + " |")
        lines.append("| CPU, s | | " + " | ".join(
            f"{results[bench, case]['cpu']:.0f}" for case in CASES) + " |")
    return "\n".join(lines) + "\n"


def value(text):
    """A figure as the table shows it, or None for 'none'."""
    match = re.match(rf"\**({NUMBER})\**", text)
    return float(match.group(1)) if match else None


def read_table(text):
    """The run and the results that a table written by table() shows, for a run of some benches
    alone to be merged with the others where the saved results are gone."""
    date = (r"(\d{4}-\d\d-\d\d \d\d:\d\d) UTC with (\d+) jobs? and took ([\d.]+) CPU-minutes "
            r"and ([\d.]+) minutes")

    def when(match, first):
        started = datetime.datetime.strptime(match.group(first), "%Y-%m-%d %H:%M")
        return {"started": started.replace(tzinfo=datetime.timezone.utc).isoformat(),
                "jobs": int(match.group(first + 1)), "cpu": float(match.group(first + 2)) * 60,
                "elapsed": float(match.group(first + 3)) * 60}

    match = re.search(rf"made at commit (\S+) on {date}\.", text)
    run = {**when(match, 2), "commit": match.group(1), "reruns": []}
    for match in re.finditer(rf"The ([\w ]+?) benche?s? (?:was|were) run again at commit (\S+) on "
                             rf"{date}\.", text):
        run["reruns"].append({"benches": match.group(1).split(" and "), "commit": match.group(2),
                              **when(match, 3)})

    labels = {label: case for case, (_, _, label) in CASES.items()}
    results = {}
    for entry in BENCHES:
        section = re.search(rf"(?ms)^### {entry[0]}\n\n(.*?)(?:\n\n|\Z)", text)
        if not section:
            continue
        cells = {}
        for line in section.group(1).splitlines()[2:]:
            parts = [part.strip() for part in line.strip().strip("|").split("|")]
            cells[parts[0]] = parts[2:]
        for index, case in enumerate(CASES):
            result = {"figures": {}, "cpu": float(cells["CPU, s"][index]), "failure": None}
            for name, _, _ in entry[3]:
                found = value(cells[name][index])
                if found is not None:
                    result["figures"][name] = found
            if cells.get("failure", [""] * len(CASES))[index]:
                result["failure"] = cells["failure"][index]
            deck = re.match(r"ngspice, (.*) deck$", cells["run"][index])
            if deck:
                result["rescaled"] = labels[deck.group(1)]
            results[entry[0], case] = result
    return run, results


def earlier(saved, written):
    """The last run's results, from its saved file or else from the table it wrote."""
    if saved.exists():
        data = json.loads(saved.read_text())
        run = {name: data[name] for name in ("started", "elapsed", "cpu", "jobs", "commit")}
        run["reruns"] = data.get("reruns", [])
        return run, {tuple(key.split(" ")): value for key, value in data["results"].items()}
    if written.exists():
        return read_table(written.read_text())
    return None, {}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="build/crossings/record.md")
    parser.add_argument("--bench", nargs="*", help="these benches alone, for a trial")
    parser.add_argument("--again", action="store_true",
                        help="write the table again from the last run's results")
    options = parser.parse_args()

    where = ROOT / options.out
    where.mkdir(parents=True, exist_ok=True)
    saved = where / "results.json"
    if options.again:
        data = json.loads(saved.read_text())
        results = {tuple(key.split(" ")): value for key, value in data["results"].items()}
        for (bench, case), result in results.items():
            log = where / f"{bench}-{case}.log"
            if "rescaled" not in result and log.exists():
                result["failure"] = failure(log.read_text(errors="replace"), result["figures"])
        started = datetime.datetime.fromisoformat(data["started"])
        (ROOT / options.table).write_text(table(results, started, data["elapsed"], data["cpu"],
                                                data["jobs"], data["commit"], head(),
                                                data.get("reruns", [])))
        figures_csv(where / "crossings.csv", results, head())
        return
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    chosen = [bench for bench in LONGEST_FIRST if not options.bench or bench in options.bench]
    runs = [(bench, case) for bench in chosen for case in CASES]
    results = {}
    # the rescaled decks need the signoff runs of their process first
    later = [(bench, case) for bench, case in runs if arguments(bench, case) is None]
    for batch in ([entry for entry in runs if entry not in later], later):
        with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
            futures = {pool.submit(run, bench, case, where): (bench, case) for bench, case in batch}
            for future in concurrent.futures.as_completed(futures):
                bench, case = futures[future]
                results[bench, case] = result = future.result()
                print(f"{bench} {case}: {result['failure'] or 'ran'}, {result['cpu']:.0f} s",
                      flush=True)
    elapsed = time.monotonic() - clock
    cpu = sum(result["cpu"] for result in results.values())
    this = {"started": started.isoformat(), "elapsed": elapsed, "cpu": cpu, "jobs": options.jobs,
            "commit": head()}

    # a run of some benches keeps the other benches' results and the first run's header
    first, merged = earlier(saved, ROOT / options.table) if options.bench else (None, {})
    if first:
        this["benches"] = chosen
        first["reruns"] = [rerun for rerun in first["reruns"]
                           if set(rerun["benches"]) - set(chosen)] + [this]
    else:
        first = {**this, "reruns": []}
    merged.update(results)
    saved.write_text(json.dumps({
        **first, "results": {" ".join(key): value for key, value in merged.items()}}, indent=1))
    (ROOT / options.table).write_text(table(
        merged, datetime.datetime.fromisoformat(first["started"]), first["elapsed"], first["cpu"],
        first["jobs"], first["commit"], reruns=first["reruns"]))
    figures_csv(where / "crossings.csv", merged, this["commit"])

if __name__ == "__main__":
    sys.exit(main())
