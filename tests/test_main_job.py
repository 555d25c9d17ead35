import importlib.util
import pathlib

import pytest

from tyrinjectclock import loop_settings, summary

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/summary"
CONFIG = ROOT / "signoff/tyrinjectclock.toml"
PLOT = "build/loop/n16_250_tt/spec/loop/tt/lock_transient.png"

spec = importlib.util.spec_from_file_location("loop_job", ROOT / "benches/loop_job.py")
loop_job = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_job)


def run(case, status):
    return summary.summarise(CASES / case, CONFIG, CASES / "pending", status, "loop at tt", [PLOT])


def test_every_row_met():
    code, lines = run("met", 0)
    assert code == 0
    assert lines[0] == "loop at tt: every row met"
    assert lines[1].split() == ["row", "figure", "limit", "status", "corner"]
    assert lines[2].split() == ["dj_pp", "2.342", "ps", "at", "most", "5", "ps", "met", "tt"]
    assert "0.0312 (dimensionless)" in lines[5] and "1 (0/1 flag)" in lines[4]
    assert "met (stretch)" in lines[3]
    assert lines[-2:] == ["plots:", f"  {PLOT}"]


def test_a_pending_miss_is_open_with_its_reason():
    code, lines = run("pending_miss", 1)
    assert code == 0
    assert lines[0] == ("loop at tt: open: every row met but first_cycle_correction_diff, which "
                        "stands in signoff/pending")
    missed = next(index for index, line in enumerate(lines)
                  if line.split()[0] == "first_cycle_correction_diff")
    assert lines[missed].split()[-2:] == ["missed", "tt"]
    assert lines[missed + 1] == ("    pending: unmet at tt and ff after three recorded attempts, "
                                 "met at ss")


def test_a_miss_outside_pending_fails():
    code, lines = run("miss", 1)
    assert code == 1
    assert lines[0] == "loop at tt: failed: dj_pp missed and not in signoff/pending"
    assert not any("pending:" in line for line in lines)


def test_a_missing_figure_fails():
    code, lines = run("missing_figure", 1)
    assert code == 1
    assert lines[0] == "loop at tt: failed: no figure for first_cycle_correction_diff"
    assert "none" in lines[5].split() and "not measured" in lines[5]


@pytest.mark.parametrize("case, message", [
    ("garbled_table", "garbled_table/spec/table.md line 4: not a row of 8 cells"),
    ("garbled_values", "garbled_values/spec/values.csv line 2: not a row name, place, number"),
    ("no_values", "no_values/spec/values.csv is missing: signoff sim judged nothing"),
    ("absent", "absent/spec/table.md is missing: signoff sim judged nothing"),
])
def test_an_unreadable_table_fails_in_one_line(case, message):
    code, lines = run(case, 0)
    assert code == 1
    assert len(lines) == 1 and lines[0].startswith("loop at tt: failed: ") and message in lines[0]


def test_a_failed_sim_with_every_row_met_fails():
    code, lines = run("met", 1)
    assert code == 1
    assert lines[0] == "loop at tt: failed: signoff sim exited 1 with every row met"


def test_every_row_of_the_loop_bench_has_a_limit_and_a_unit():
    config = summary.configuration(CONFIG)
    assert config["name"] == "tyrinjectclock"
    rows = [row for row in config["spec"] if row["figure"].startswith("loop.")]
    assert rows and all(summary.limit_text(row) for row in rows)
    assert {summary.unit_of(row) for row in rows} >= {"ps", "dBc", "(0/1 flag)", "(dimensionless)"}


def test_pending_reasons():
    reasons = summary.pending(CASES / "pending")
    assert set(reasons) == {"tyrinjectclock:spec:first_cycle_correction_diff",
                            "wireload_first_cycle_correction_diff"}
    assert summary.pending(ROOT / "signoff/pending")


def options(**given):
    return loop_job.arguments([f"--{name}={value}" for name, value in given.items()])


def test_settings_by_default_and_their_folder():
    config = summary.configuration(CONFIG)
    assert loop_job.problems(options(), config, which=lambda tool: "/bin/" + tool) == []
    assert loop_job.folder_of(options()) == pathlib.Path("build/loop/n16_250_tt")
    assert loop_job.folder_of(options(ratio=12, fref=281.25, corner="ff", cycles=30)) == \
        pathlib.Path("build/loop/n12_281.25_c30_ff")
    assert loop_job.folder_of(options(out="build/mine")) == pathlib.Path("build/mine")


def test_bad_settings_and_missing_tools_give_one_message_each():
    config = summary.configuration(CONFIG)
    given = options(ratio=13, fref=300, duty=70, edge="fast", cycles=8, corner="xx")
    found = loop_job.problems(given, config, which=lambda tool: None if tool == "ngspice" else tool)
    assert found == [
        "RATIO='13': the ratio must be 12 or 16",
        "FREF='300': the reference must be 250 or 281.25 (MHz)",
        "DUTY='70': the duty must lie from 40 to 60 (%)",
        "EDGE='fast': the edge must lie from 5 to 50 (ps)",
        "CYCLES='8': the lock run needs a whole number of cycles from 16 to 200",
        "CORNER='xx': the corner must be one of tt, ss, ff",
        "ngspice is not on PATH",
    ]


def test_bad_settings_stop_before_anything_is_written(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit) as stopped:
        loop_job.main(["--ratio", "13", "--out", str(tmp_path / "run")])
    assert str(stopped.value) == "loop: RATIO='13': the ratio must be 12 or 16"
    assert list(tmp_path.iterdir()) == []


def test_cycles_of_the_lock_run():
    assert loop_settings.cycles({}) == 22
    assert loop_settings.cycles({"LOOP_CYCLES": "16"}) == 16
    for text in ("15", "22.5", "201", "many"):
        with pytest.raises(ValueError, match="LOOP_CYCLES"):
            loop_settings.cycles({"LOOP_CYCLES": text})
