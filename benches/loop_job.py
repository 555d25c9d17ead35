"""make loop: the whole transistor loop through signoff sim at one corner, and its verdict row by row."""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import loop_settings, summary  # noqa: E402

CONFIG = "signoff/tyrinjectclock.toml"
PENDING = "signoff/pending"
TOOLS = ("signoff", "ngspice")
NAMES = {"ratio": "RATIO", "fref": "FREF", "duty": "DUTY", "edge": "EDGE", "cycles": "CYCLES"}


def arguments(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="")
    for option in NAMES:
        parser.add_argument(f"--{option}", default="")
    parser.add_argument("--out", default="")
    parser.add_argument("--check", action="store_true", help="check the settings and run nothing")
    return parser.parse_args(argv)


def environment_of(options):
    return {f"LOOP_{NAMES[option]}": getattr(options, option).strip() for option in NAMES}


def problems(options, config, which=shutil.which):
    """One message for each bad setting and each tool missing from PATH."""
    found = []
    environment = environment_of(options)
    for read in loop_settings.READERS:
        try:
            read(environment)
        except ValueError as failure:
            found.append(str(failure).removeprefix("LOOP_"))
    corners = [corner["name"] for corner in config.get("corner", [])]
    if (options.corner.strip() or "tt") not in corners:
        found.append(f"CORNER={options.corner.strip()!r}: the corner must be one of "
                     f"{', '.join(corners)}")
    for tool in TOOLS:
        if which(tool) is None:
            found.append(f"{tool} is not on PATH")
    return found


def folder_of(options):
    """The run's folder: build/loop/<setting>_<corner>, or --out."""
    if options.out.strip():
        return pathlib.Path(options.out.strip())
    environment = environment_of(options)
    ratio, reference = loop_settings.settings(environment)
    parts = [f"n{ratio}", f"{reference / 1e6:g}"]
    for option, mark in (("duty", "d"), ("edge", "e"), ("cycles", "c")):
        if getattr(options, option).strip():
            parts.append(f"{mark}{getattr(options, option).strip()}")
    return pathlib.Path("build/loop") / "_".join(parts + [options.corner.strip() or "tt"])


def main(argv=None):
    options = arguments(argv)
    try:
        config = summary.configuration(ROOT / CONFIG)
    except summary.SummaryError as failure:
        sys.exit(f"loop: {failure}")
    found = problems(options, config)
    if found:
        sys.exit("\n".join(f"loop: {problem}" for problem in found))
    if options.check:
        return 0

    corner = options.corner.strip() or "tt"
    ratio, reference = loop_settings.settings(environment_of(options))
    duty, edge = loop_settings.shape(environment_of(options))
    cycles = loop_settings.cycles(environment_of(options))
    folder = folder_of(options)
    log = folder.parent / f"{folder.name}.log"
    title = f"loop at {corner}, N = {ratio} at {reference / 1e6:g} MHz"
    print(f"{title}, {100 * duty:g}% duty, {edge * 1e12:g} ps edges, {cycles} lock cycles: "
          f"signoff sim into {folder}, its log in {log}", flush=True)

    # the settings checked above replace any LOOP_* left in the caller's environment
    environment = {name: value for name, value in os.environ.items() if not name.startswith("LOOP_")}
    environment.update({name: value for name, value in environment_of(options).items() if value})
    command = ["signoff", "sim", CONFIG, "loop", "--corner", corner, "--out", str(folder)]
    (ROOT / log).parent.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    with open(ROOT / log, "w") as output:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    status = os.waitstatus_to_exitcode(status)
    cpu = (usage.ru_utime + usage.ru_stime) / 60
    print(f"signoff sim ran {cpu:.1f} CPU-minutes and {(time.monotonic() - began) / 60:.1f} "
          f"minutes, exit status {status}")

    plots = sorted(str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)
                   for path in (ROOT / folder / "spec/loop" / corner).glob("*.png"))
    code, lines = summary.summarise(ROOT / folder, ROOT / CONFIG, ROOT / PENDING, status, title,
                                    plots)
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main())
