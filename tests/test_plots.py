import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from tyrinjectclock import plots

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/plots"


def png(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert 700 <= width <= 900 and height > 300
    assert len(data) < 150_000


def copy(tmp_path):
    target = tmp_path / "cases"
    shutil.copytree(CASES, target)
    return target


def spoil(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_tuning(tmp_path):
    plots.tuning(CASES / "records", tmp_path / "tuning.png")
    png(tmp_path / "tuning.png")


def test_tuning_missing_corner(tmp_path):
    cases = copy(tmp_path)
    (cases / "records/tuning/ss.csv").unlink()
    with pytest.raises(FileNotFoundError, match="ss.csv"):
        plots.tuning(cases / "records", tmp_path / "tuning.png")


def test_tuning_garbled_row(tmp_path):
    cases = copy(tmp_path)
    spoil(cases / "records/tuning/ff.csv", "7,0.450,", "7,0.450,fast")
    with pytest.raises(ValueError, match="ff.csv"):
        plots.tuning(cases / "records", tmp_path / "tuning.png")


def test_tuning_missing_code(tmp_path):
    cases = copy(tmp_path)
    path = cases / "records/tuning/tt.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("31,0.200")))
    with pytest.raises(ValueError, match="codes \\[31\\]"):
        plots.tuning(cases / "records", tmp_path / "tuning.png")


def test_injection(tmp_path):
    plots.injection(CASES / "run", tmp_path / "injection.png")
    png(tmp_path / "injection.png")


def test_injection_missing_sweep(tmp_path):
    cases = copy(tmp_path)
    (cases / "run/spec/model/ff/model_ff.json").unlink()
    with pytest.raises(FileNotFoundError, match="model_ff.json"):
        plots.injection(cases / "run", tmp_path / "injection.png")


def test_injection_garbled(tmp_path):
    cases = copy(tmp_path)
    spoil(cases / "run/spec/model/ss/model_ss.json", '"injection_delay_s"', '"delay"')
    with pytest.raises(ValueError, match="model_ss.json"):
        plots.injection(cases / "run", tmp_path / "injection.png")


def test_injection_needs_the_lock_point(tmp_path):
    cases = copy(tmp_path)
    spoil(cases / "run/spec/model/tt/command.log", "tphi_lock_ps = -7.010", "tphi_lock_ps = ?")
    with pytest.raises(ValueError, match="tphi_lock_ps"):
        plots.injection(cases / "run", tmp_path / "injection.png")


def test_lock_transient(tmp_path):
    plots.lock_transient(CASES / "run", tmp_path / "lock.png")
    png(tmp_path / "lock.png")


def test_lock_transient_missing_corner(tmp_path):
    with pytest.raises(FileNotFoundError, match="command.log"):
        plots.lock_transient(CASES / "run", tmp_path / "lock.png", corner="ss")


def test_lock_transient_garbled_cycle(tmp_path):
    cases = copy(tmp_path)
    spoil(cases / "run/spec/loop/tt/command.log", "cycle   4 count 16 error_ps",
          "cycle   4 count 16 error_ps nan")
    with pytest.raises(ValueError, match=":5: garbled"):
        plots.lock_transient(cases / "run", tmp_path / "lock.png")


def test_phase_noise(tmp_path):
    plots.phase_noise(CASES / "records", tmp_path / "noise.png")
    png(tmp_path / "noise.png")


def test_phase_noise_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="phase_noise_tt.csv"):
        plots.phase_noise(tmp_path, tmp_path / "noise.png")


def test_phase_noise_garbled_row(tmp_path):
    cases = copy(tmp_path)
    spoil(cases / "records/noise/phase_noise_tt.csv", "-100.00,", "-100.00,,")
    with pytest.raises(ValueError, match="phase_noise_tt.csv:3"):
        plots.phase_noise(cases / "records", tmp_path / "noise.png")


def test_layout_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="6_final.gds"):
        plots.layout(tmp_path, tmp_path / "layout.png")


KLAYOUT = os.environ.get("PYTHON_EXE")

# a die with a routed box on M2 and M3 and two pins on M4 at the right edge
SMALL_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.00025
top = layout.create_cell("control")
top.shapes(layout.layer(20, 0)).insert(db.DBox(1, 1, 9, 1.2))
top.shapes(layout.layer(30, 0)).insert(db.DBox(4, 0.5, 4.2, 9))
top.shapes(layout.layer(235, 0)).insert(db.DBox(0, 0, 10, 10))
for name, y in (("band[0]", 4), ("lock", 6)):
    top.shapes(layout.layer(40, 0)).insert(db.DBox(9.9, y - 0.1, 10, y + 0.1))
    top.shapes(layout.layer(40, 2)).insert(db.DText(name, 9.95, y))
layout.write(sys.argv[1])
"""


def run_klayout(script, *arguments):
    return subprocess.run([KLAYOUT, "-c", script, *map(str, arguments)], cwd=ROOT, text=True,
                          capture_output=True)


@pytest.mark.skipif(not KLAYOUT, reason="PYTHON_EXE with the klayout module is unset")
def test_layout(tmp_path):
    gds = tmp_path / "run/spec/flow/tt/flow/results/asap7/control/base/6_final.gds"
    gds.parent.mkdir(parents=True)
    made = run_klayout(SMALL_GDS, gds)
    assert made.returncode == 0, made.stderr
    drawn = subprocess.run([KLAYOUT, "flow/plot_layout.py", tmp_path / "run", tmp_path / "l.png"],
                           cwd=ROOT, text=True, capture_output=True)
    assert drawn.returncode == 0, drawn.stderr
    png(tmp_path / "l.png")


@pytest.mark.skipif(not KLAYOUT, reason="PYTHON_EXE with the klayout module is unset")
def test_layout_garbled(tmp_path):
    gds = tmp_path / "run/spec/flow/tt/flow/results/asap7/control/base/6_final.gds"
    gds.parent.mkdir(parents=True)
    gds.write_bytes(b"not a stream file\n")
    drawn = subprocess.run([KLAYOUT, "flow/plot_layout.py", tmp_path / "run", tmp_path / "l.png"],
                           cwd=ROOT, text=True, capture_output=True)
    assert drawn.returncode != 0
    assert "6_final.gds" in drawn.stderr and len(drawn.stderr.strip().splitlines()) == 1


def test_plots_import_without_klayout():
    loaded = subprocess.run([sys.executable, "-c", "import sys; import tyrinjectclock.plots; "
                             "sys.exit('klayout' in sys.modules)"], cwd=ROOT)
    assert loaded.returncode == 0
