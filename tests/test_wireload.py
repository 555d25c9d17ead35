import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wireload", ROOT / "benches/wireload.py")
wireload = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wireload)

CASES = json.loads((ROOT / "tests/cases/wireload_margins.json").read_text())


@pytest.mark.parametrize("case", CASES, ids=lambda case: f"{case['row']['name']}={case['value']}")
def test_margin_and_verdict(case):
    if case["margin"] is not None:
        assert wireload.margin(case["value"], case["row"]) == pytest.approx(case["margin"], abs=1e-6)
    assert wireload.verdict(case["value"], case["row"]) == case["verdict"]


def test_rows_and_places_from_the_configuration():
    config = wireload.settings(ROOT / wireload.CONFIG)
    rows = {row["name"]: row for row in wireload.rows_of(config, wireload.BENCHES)}
    assert {"osc_fmin", "seb_slope_ratio", "dj_pp", "duty_low", "lock_typical"} <= set(rows)
    assert "lock_time" not in rows
    corners = ["tt", "ss", "ff"]
    assert wireload.places_of(rows["duty_low"], config, corners) == [("ss", None)]
    assert len(wireload.places_of(rows["osc_fmax"], config, corners)) == 6
    assert wireload.places_of(rows["power"], config, ["ss"]) == []


def test_cwire_of_each_run():
    config = wireload.settings(ROOT / wireload.CONFIG)
    runs = wireload.plan(config, ["inj"], ["ss"])
    assert [run.cwire for run in runs] == pytest.approx([1.725e-16, 3.45e-16])
    assert "cwire=3.45e-16" in runs[1].command()
