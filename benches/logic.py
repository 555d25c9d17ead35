import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from tyrinjectclock import cosim  # noqa: E402


class BenchError(RuntimeError):
    pass


def reset_test(folder):
    simulation = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(simulation), "-s", "logic_reset",
                               str(ROOT / "rtl/control.sv"), str(ROOT / "benches/logic_reset.sv")],
                              capture_output=True, text=True)
    (folder / "reset_build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(simulation)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test gave no result (exit {run.returncode}):\n{run.stdout}")
    for line in run.stdout.splitlines():
        if line.startswith("unknown output"):
            print(line)
    return int(found[0])


def crashed(results):
    """Cases whose failure is not a failed check of their own."""
    tree = ElementTree.parse(results)
    names = []
    for case in tree.iter("testcase"):
        for tag in ("failure", "error"):
            element = case.find(tag)
            if element is not None and "checks failed" not in (element.get("message") or "")\
                    + (element.text or ""):
                names.append(case.get("name"))
    return names


def cocotb_cases(folder):
    where = folder / "cases"
    records = where / "records"
    shutil.rmtree(records, ignore_errors=True)
    runner = cosim.build(where)
    outcome = cosim.run(runner, where, "logic_cases", environment={"LOGIC_RECORDS": str(records)})
    broken = crashed(where / "results.xml")
    if broken:
        raise BenchError(f"cases crashed: {', '.join(broken)} (see {where / 'test.log'})")
    found = sorted(records.glob("*.json"))
    if len(found) != len(outcome):
        raise BenchError(f"{len(outcome)} cases ran but {len(found)} wrote a record")
    failures = 0
    rows = {}
    for path in found:
        record = json.loads(path.read_text())
        for name, value in record.get("rows", {}).items():
            rows.setdefault(name, []).append((value, record["case"]))
        missed = [c for c in record["checks"] if not c["ok"]]
        failures += bool(missed)
        figures = ", ".join(f"{key} {value}" for key, value in record["figures"].items())
        print(f"case {record['case']}: {'fail' if missed else 'pass'}"
              + (f" ({figures})" if figures else ""))
        for check in missed:
            print(f"  missed: {check['check']} ({check['detail']})")
    if failures != sum(not passed for passed in outcome.values()):
        raise BenchError("records and cocotb results disagree on the failures")
    return failures, rows


def print_rows(rows):
    """The worst of each row's figure over the cases that give it. A row that a case could not
    measure is not printed, so that its check fails."""
    for name, values in sorted(rows.items()):
        unmeasured = [case for value, case in values if value is None]
        if unmeasured:
            print(f"{name}: not measured in {', '.join(unmeasured)}")
            continue
        value, case = max(values)
        print(f"{name} = {value:g}")
        print(f"{name}: worst in {case} of {len(values)} cases")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_test(folder)
        failures, rows = cocotb_cases(folder)
    except (BenchError, cosim.CosimError, OSError, ElementTree.ParseError,
            json.JSONDecodeError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print_rows(rows)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
