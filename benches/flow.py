"""Flow bench: the control logic through the kit's stock OpenROAD flow (flow/run.sh), and the
routed block's worst slacks at the slow and fast corners and its routing violations, read from
the flow's own reports. A missing report, a figure missing from one, or a line that does not
parse ends the bench with an error."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?\d+(?:\.\d+)?"
SLACKS = [f"{kind}_slack_{corner}_ns" for corner in ("slow", "fast") for kind in ("setup", "hold")]
# detailed routing prints its count after each pass; the last one is the routed block's
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def slacks(path):
    """The four slacks of corners.rpt, each line 'name value' and each name once."""
    if not path.exists():
        raise FlowError(f"no report {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(rf"(\w+) ({NUMBER})", line.strip())
        if not match or match.group(1) not in SLACKS or match.group(1) in found:
            raise FlowError(f"{path.name}: line not understood: {line!r}")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise FlowError(f"{path.name}: no {', '.join(missing)}")
    return found


def violations(path):
    if not path.exists():
        raise FlowError(f"no log {path}")
    counts = VIOLATIONS.findall(path.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{path.name}: detailed routing printed no violation count")
    return int(counts[-1])


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "flow"
    log = work.parent / "flow_run.log"
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        status = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)], stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"flow/run.sh exited with {status}; see {log}")
    tail = "asap7/control/base"
    figures = slacks(work / "reports" / tail / "corners.rpt")
    figures["route_violations"] = violations(work / "logs" / tail / "5_2_route.log")
    print("run: flow, rtl/control.sv through the stock OpenROAD flow on ASAP7, routed; slacks "
          "on the flow's extracted parasitics with the 5% derate of flow/constraint.sdc")
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as failure:
        print(f"flow: {failure}", file=sys.stderr)
        sys.exit(1)
