"""make model: cold start of the sampled model at tt with the control logic in the loop, and its
step response, with its record in build/model."""

import argparse
import csv
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from tyrinjectclock import cosim, model, record  # noqa: E402

F_REF = 250e6
STEP = 20e-12
STEP_CYCLES = 12
PARAMETERS = ROOT / "tests/cases/model_tt.json"
TRANSISTORS = ROOT / "tests/cases/step_response_tt.csv"
OUT = ROOT / "build/model"
SCRIPT = "benches/model_plot.py"


def transistor_step(path):
    """cycle and error_ps columns of the loop bench's step table, or None where there is none."""
    if not path.exists():
        return None
    with path.open() as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows or not {"cycle", "error_ps"} <= set(rows[0]):
        raise ValueError(f"{path}: no cycle and error_ps columns")
    # the step run's table goes on to a second, smaller step; the plot takes the first step's
    # cycles, which have the step of the first row
    if "step_ps" in rows[0]:
        rows = [row for row in rows if row["step_ps"] == rows[0]["step_ps"]]
    return (np.array([int(row["cycle"]) for row in rows]),
            np.array([float(row["error_ps"]) for row in rows]))


def plot(trace, response, measured, ratio, path, source):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    cycle = np.array([entry["cycle"] for entry in trace])
    figure = pyplot.figure(figsize=(7, 9), dpi=100)
    grid = figure.add_gridspec(4, 1, height_ratios=(1, 1, 1, 1.2))
    band = figure.add_subplot(grid[0])
    vctrl = figure.add_subplot(grid[1], sharex=band)
    tphi = figure.add_subplot(grid[2], sharex=band)
    step = figure.add_subplot(grid[3])
    band.step(cycle, [entry["band"] for entry in trace], where="post", color="tab:green")
    band.set_ylabel("band code")
    vctrl.plot(cycle, [entry["vctrl_v"] for entry in trace], color="tab:red")
    vctrl.set_ylabel("vctrl (V)")
    injected = np.array([bool(entry["inj_en"]) for entry in trace])
    values = np.array([entry["tphi_s"] if entry["tphi_s"] is not None else np.nan
                       for entry in trace], dtype=float) * 1e12
    tphi.plot(cycle[injected], values[injected], ".", markersize=2, color="tab:blue")
    tphi.set_ylabel("t_phi, injection on (ps)")
    tphi.set_xlabel("reference cycle from reset release")
    band.set_title(f"sampled model with the control logic, N = {ratio}, {F_REF / 1e6:g} MHz, tt\n"
                   f"{source}", fontsize=10)

    index = np.arange(len(response))
    step.plot(index, response * 1e12, "o-", label="model")
    if measured is not None:
        step.plot(measured[0], measured[1], "s--", label="transistors (loop bench)")
        step.legend()
    else:
        note = ("no transistor step run exists for N = 12" if ratio == 12 else
                "transistor step table not committed yet: model alone")
        step.text(0.98, 0.08, note, transform=step.transAxes, ha="right", fontsize=9)
    step.set_ylabel("detector error change (ps)")
    step.set_xlabel(f"reference cycle after a {STEP * 1e12:g} ps reference step")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def start(ratio, revision):
    """One ratio's cold start and step response, its plot and its CSV tables in build/model."""
    parameters = model.Parameters.load(PARAMETERS)
    result = cosim.lock_time(parameters, ratio == 16, F_REF, OUT / f"n{ratio}")
    trace = result["trace"]
    response = model.step_response(parameters, ratio == 16, F_REF, STEP, STEP_CYCLES)
    measured = transistor_step(TRANSISTORS) if ratio == 16 else None
    path = OUT / f"model_start_n{ratio}.png"
    plot(trace, response, measured, ratio, path,
         f"model, parameters from {PARAMETERS.relative_to(ROOT)} (schematic block runs)")

    note = f"written by make model ({SCRIPT}) on commit {revision}"
    record.write_csv(
        OUT / f"model_start_n{ratio}.csv", ["cycle", "band", "vctrl_v", "inj_en", "tphi_ps"],
        [[entry["cycle"], entry["band"], f"{entry['vctrl_v']:.5f}", int(bool(entry["inj_en"])),
          "" if entry["tphi_s"] is None else f"{entry['tphi_s'] * 1e12:.3f}"] for entry in trace],
        f"sampled model from cold start with the control logic, N = {ratio}, tt, {note}")
    transistors = dict(zip(*measured)) if measured is not None else {}
    record.write_csv(
        OUT / f"model_step_n{ratio}.csv", ["cycle", "model_ps", "transistors_ps"],
        [[index, f"{value * 1e12:.3f}",
          f"{transistors[index]:.3f}" if index in transistors else ""]
         for index, value in enumerate(response)],
        f"detector error change after a {STEP * 1e12:g} ps reference step, N = {ratio}, tt, "
        f"transistors from {TRANSISTORS.relative_to(ROOT)} (loop bench), {note}")
    seconds = result.get("lock_time_s")
    print(f"run: model_plot, sampled model at tt from {PARAMETERS.relative_to(ROOT)} closed around "
          f"the control logic in Icarus, N = {ratio}, {F_REF / 1e6:g} MHz, cold start")
    print(f"code = {result['code']}")
    print("lock_time_us = " + (f"{seconds * 1e6:.4f}" if seconds is not None else "none"))
    print("step_response_ps = " + " ".join(f"{value * 1e12:.2f}" for value in response))
    print(f"plot written to {path.relative_to(ROOT)}")
    return {"ratio": ratio, "code": result["code"], "lock_time_s": seconds, "response": response,
            "measured": measured is not None, "transistors": transistors}


def write(results, failures, revision):
    rows = [[f"N = {entry['ratio']}", entry["code"],
             f"{entry['lock_time_s'] * 1e6:.3f} us" if entry["lock_time_s"] is not None
             else "none", "locked" if entry["lock_time_s"] is not None else "no lock"]
            for entry in results]
    rows += [[f"N = {ratio}", "none", "none", f"failed: {failure}"] for ratio, failure in failures]
    lines = [record.first_line("model", SCRIPT, "the model, with parameters from "
                               f"`{PARAMETERS.relative_to(ROOT)}` (schematic block runs)", revision),
             "",
             f"The sampled model at tt from cold start at {F_REF / 1e6:g} MHz, closed around the "
             "control logic in Icarus, until lock:",
             "",
             record.markdown(["ratio", "band code", "lock time", "status"], rows),
             ""]
    for entry in results:
        heads = ["cycle after the step", "model"] + (["transistors"] if entry["measured"] else [])
        table = []
        for index, value in enumerate(entry["response"]):
            row = [index, f"{value * 1e12:.2f} ps"]
            if entry["measured"]:
                found = entry["transistors"].get(index)
                row.append(f"{found:.2f} ps" if found is not None else "none")
            table.append(row)
        lines += [f"Detector error change after a {STEP * 1e12:g} ps reference step, "
                  f"N = {entry['ratio']}"
                  + (" (transistors from the loop bench's step table "
                     f"`{TRANSISTORS.relative_to(ROOT)}`):" if entry["measured"] else ":"),
                  "", record.markdown(heads, table), ""]
    lines.append("The traces from cold start are in "
                 + ", ".join(f"`model_start_n{entry['ratio']}.csv`" for entry in results)
                 + ", the step responses in "
                 + ", ".join(f"`model_step_n{entry['ratio']}.csv`" for entry in results) + ".")
    (OUT / "record.md").write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", type=int, choices=(12, 16), action="append",
                        help="this ratio alone; both by default")
    arguments = parser.parse_args()
    revision = record.commit()
    OUT.mkdir(parents=True, exist_ok=True)
    results, failures = [], []
    for ratio in arguments.mode or (16, 12):
        try:
            results.append(start(ratio, revision))
        except (model.ParameterError, cosim.CosimError, ValueError) as failure:
            print(f"model_plot: N = {ratio}: {failure}", file=sys.stderr)
            failures.append((ratio, str(failure)))
    write(results, failures, revision)
    print(f"record written to {(OUT / 'record.md').relative_to(ROOT)}")
    if failures or any(entry["lock_time_s"] is None for entry in results):
        sys.exit(1)


if __name__ == "__main__":
    main()
