import pytest

from tyrinjectclock import ngspice

SINGLE = ".tran 1p 1n\n.control\nrun\nwrdata out.txt v(a)\n.endc\n"
DOUBLE = ".tran 1p 1n\n.control\nrun\nreset\nrun\n.endc\n"


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def corner_env(monkeypatch, name, temp):
    values = {"CORNER": name, "PROCESS": name, "VDD": "0.7", "TEMP": str(temp),
              "RSCALE": "1", "CSCALE": "1", "CWIRE": "1.5e-16"}
    for key, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", value)


def test_failed_start_is_retried(run_folder):
    (run_folder / "deck.log").write_text("Warning: singular matrix\nrun simulation(s) aborted\n")
    assert ngspice.operating_point_failed("deck", SINGLE)


def test_failed_transient_is_not_retried(run_folder):
    (run_folder / "deck.log").write_text("Initial Transient Solution\n\ntime step too small\n"
                                         "doAnalyses: TRAN:  Timestep too small\n")
    assert not ngspice.operating_point_failed("deck", SINGLE)
    (run_folder / "deck.log").write_text("Initial Transient Solution\nrun simulation(s) aborted\n")
    assert not ngspice.operating_point_failed("deck", SINGLE)


def test_later_start_of_several_runs_is_retried(run_folder):
    (run_folder / "deck.log").write_text("Initial Transient Solution\nsingular matrix\naborted\n")
    assert ngspice.operating_point_failed("deck", DOUBLE)


def test_missing_log_counts_as_failed_start(run_folder):
    assert ngspice.operating_point_failed("absent", SINGLE)


def test_solver_settings_go_before_the_control_block():
    decks = ngspice.solver_variants(SINGLE)
    assert decks[0] == SINGLE
    assert decks[1].index(".option gmin=1e-10") < decks[1].index(".control")
    assert len(set(decks)) == len(ngspice.SOLVERS)


def test_own_temperature(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "ss"))
    corner_env(monkeypatch, "ss", 125)
    assert ngspice.own_temperature()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "ss_temp_125"))
    assert not ngspice.own_temperature()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "ss"))
    corner_env(monkeypatch, "ss", -40)
    assert not ngspice.own_temperature()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "ff"))
    corner_env(monkeypatch, "ff", -40)
    assert ngspice.own_temperature()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "ff_temp_-40"))
    assert not ngspice.own_temperature()


def test_temperature_run(monkeypatch, tmp_path):
    corner_env(monkeypatch, "tt", 25)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "tt_temp_-40"))
    assert ngspice.temperature_run()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "tt"))
    assert not ngspice.temperature_run()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "ss_temp_125"))
    assert not ngspice.temperature_run()


def test_temperature_run_with_parameter(monkeypatch, tmp_path):
    corner_env(monkeypatch, "ff", -40)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "ff_cwire_2.55e-16_temp_-40"))
    assert ngspice.temperature_run()
    assert not ngspice.own_temperature()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "ff_cwire_2.55e-16"))
    assert not ngspice.temperature_run()
    assert ngspice.own_temperature()


def test_unknown_corner_is_an_error(monkeypatch):
    corner_env(monkeypatch, "nokit", 25)
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        ngspice.own_temperature()
