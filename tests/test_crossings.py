import importlib.util
import pathlib

PATH = pathlib.Path(__file__).resolve().parents[1] / "benches/crossings.py"
spec = importlib.util.spec_from_file_location("crossings", PATH)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_figures_from_a_log():
    log = "\n".join([
        "pulse_width_ps = 15.62",
        "t_low               =  2.969017e-07",
        "clamp_high_ns = ",
        "phase_ok                              0.664942",
        "Error: measure  t_mid  when(WHEN) : out of interval",
        "pfd_ok = 1",
        "pfd_ok = 0",
    ])
    found = crossings.figures(log)
    assert found == {"pulse_width_ps": 15.62, "t_low": 2.969017e-07, "pfd_ok": 0.0}


def test_judge_against_the_bench_and_the_row():
    rows = {"osc_fmax": (4.8, None), "dj_pp": (None, 5)}
    assert crossings.judge(1, "pfd_both_signs", 1, {"pfd_both_signs": (1, None)}) is None
    assert crossings.judge(0, "pfd_both_signs", 1, {"pfd_both_signs": (1, None)}) == "miss"
    assert crossings.judge(0, None, 1, rows) == "fail"
    assert crossings.judge(1, None, 0, rows) == "fail"
    assert crossings.judge(4.7, "osc_fmax", None, rows) == "miss"
    assert crossings.judge(4.9, "osc_fmax", None, rows) is None
    assert crossings.judge(5.1, "dj_pp", None, rows) == "miss"
    assert crossings.judge(4.9, "dj_pp", None, rows) is None


def test_every_row_named_is_in_the_limits():
    rows = crossings.limits()
    named = [row for entry in crossings.BENCHES for _, row, _ in entry[3] if row]
    assert named and all(row in rows for row in named)


def test_arguments_of_each_case():
    assert crossings.arguments("pulse", "ff_hot_low")[-6:] == [
        "--corner", "ff", "--at", "temp=125", "--at", "vdd=0.665"]
    assert crossings.arguments("pulse", "ss_passives_low")[-2:] == ["--at", "cscale=0.85"]
    assert crossings.arguments("inj", "ff_passives_high")[-4:] == [
        "--at", "rscale=1.15", "--at", "cscale=1.15"]
    assert crossings.arguments("pfd", "ss_passives_low")[-4:] == [
        "--at", "rscale=0.85", "--at", "cscale=0.85"]
    assert crossings.arguments("pump", "ss_passives_low") is None


def test_failure_of_a_run():
    stopped = ("pump ss temp=-40.0: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4e-07"
               " and 1 more; see build/x/run.log\nNot a sign-off.")
    assert crossings.failure(stopped, {"clamp_low_ns": 296.8}).startswith("ngspice: doAnalyses")
    assert "see build" not in crossings.failure(stopped, {})
    missed = "pfd ss temp=-40.0: vsup=0.665, pfd_ok=0\nrow pfd_both_signs, missed on the schematic"
    assert crossings.failure(missed, {"pfd_ok": 0.0}) is None
    assert crossings.failure(missed, {}) is not None
    assert crossings.failure("", {"pfd_ok": 1.0}) == "no output"


def test_a_table_reads_back_as_its_results():
    results = {}
    for bench, _, _, figures in crossings.BENCHES:
        for index, case in enumerate(crossings.CASES):
            found = {name: 1.0 + index / 7 for name, _, _ in figures[:-1]}
            results[bench, case] = {"figures": found, "cpu": 100.0 + index, "failure": None}
    results["pump", "ss_cold"]["failure"] = "ngspice: Timestep too small"
    results["pfd", "ss_passives_low"]["rescaled"] = "ss_cold"
    rerun = {"benches": ["pulse", "pump"], "commit": "abc1234", "jobs": 1, "cpu": 1200.0,
             "elapsed": 1260.0, "started": "2026-12-23T01:30:00+00:00"}
    utc = crossings.datetime.timezone.utc
    started = crossings.datetime.datetime(2026, 12, 22, 23, 58, tzinfo=utc)
    text = crossings.table(results, started, 2076.0, 3966.0, 2, "07b2420", reruns=[rerun])
    run, found = crossings.read_table(text)
    assert run["commit"] == "07b2420" and run["jobs"] == 2
    assert [entry["benches"] for entry in run["reruns"]] == [["pulse", "pump"]]
    assert found["pump", "ss_cold"]["failure"] == "ngspice: Timestep too small"
    assert found["pfd", "ss_passives_low"]["rescaled"] == "ss_cold"
    assert crossings.table(found, started, run["elapsed"], run["cpu"], run["jobs"], run["commit"],
                           reruns=run["reruns"]) == text
