import pytest

from tyrinjectclock import mismatch

CELLS = """.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=4
.ends inv
.subckt buf a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends buf
"""


def test_copies_are_renamed_and_drawn_apart():
    text, draws = mismatch.own_copies(CELLS, [("left", "inv"), ("right", "inv")], "s7", 7)
    assert ".subckt inv_left_s7 a y vdd vss" in text
    assert ".subckt inv_right_s7 a y vdd vss" in text
    assert "buf" not in text
    assert len(draws) == 4
    assert draws["inv_left_s7.nn"] != draws["inv_right_s7.nn"]


def test_copies_repeat_with_their_seed():
    first = mismatch.own_copies(CELLS, [("one", "inv"), ("one", "buf")], "a", 3)
    second = mismatch.own_copies(CELLS, [("one", "inv"), ("one", "buf")], "a", 3)
    other = mismatch.own_copies(CELLS, [("one", "inv"), ("one", "buf")], "a", 4)
    assert first == second
    assert first[1] != other[1]


def test_nominal_copies_carry_no_draws():
    text, draws = mismatch.own_copies(CELLS, [("one", "inv")], "nominal")
    assert draws == {}
    assert "delvtrand" not in text
    assert text.splitlines()[0] == ".subckt inv_one_nominal a y vdd vss"


def test_zero_sigma_and_unknown_cells():
    text, draws = mismatch.own_copies(CELLS, [("one", "inv")], "x", 1, sigma=0.0)
    assert set(draws.values()) == {0.0}
    with pytest.raises(ValueError):
        mismatch.own_copies(CELLS, [("one", "nand")], "x", 1)


def test_pump_states_drive_their_own_nets():
    from tyrinjectclock import blocks

    text = blocks.pump_drive("dn1")
    assert "vdn_dn1 dn_dn1 0 {1*vdd}" in text
    assert "vdnb_dn1 dnb_dn1 0 {0*vdd}" in text
    assert "vup_dn1 up_dn1 0 {0*vdd}" in text
    assert "vinj_dn1 inj_dn1 0 {1*vdd}" in text
    copy = blocks.pump_copies(["dn1"], ["s101"])[0]
    assert "xcp_dn1_s101 up_dn1 upb_dn1 dn_dn1 dnb_dn1 inj_dn1" in copy
    assert "charge_pump_pump_s101" in copy
    assert set(blocks.PUMP_RUNS) == {"pump_nominal"} | {f"pump_{state}"
                                                        for state in blocks.PUMP_STATES}


def test_pump_nodesets_start_every_copy_from_the_nominal_one():
    from tyrinjectclock import blocks

    nominal = {"up0": {"dummy": 0.3, "icp": 0.35}, "dummy": {"dummy": 0.2, "icp": 0.34}}
    lines = blocks.pump_nodesets(nominal, ["up0"], ["nominal", "s101"]).splitlines()
    assert lines == [".nodeset v(xcp_up0_nominal.dummy)=0.3", ".nodeset v(icp_up0_nominal)=0.35",
                     ".nodeset v(xcp_up0_s101.dummy)=0.3", ".nodeset v(icp_up0_s101)=0.35"]


def test_a_pump_copy_without_an_operating_point_is_reported_not_the_end(monkeypatch, tmp_path):
    """Design review K4: where the run of every copy fails, each copy runs alone, and a copy
    that fails there too is named with its reason while the others keep their tables."""
    from tyrinjectclock import blocks, ngspice

    decks = []

    def settle(name, body, temp=None):
        decks.append(name)
        if name in ("pump_up0", "pump_up0_s102"):
            raise ngspice.SimulationError(f"{name}: ngspice failed: timestep too small")

    monkeypatch.setattr(ngspice, "run_settling", settle)
    tags = ["nominal", "s101", "s102"]
    solved, failed = blocks.pump_run("pump_up0", "up0", tags, None, 0.2, tmp_path / "cells",
                                     {"kit": ""}, lambda chosen, suffix: [".control"])
    assert decks == ["pump_up0", "pump_up0_nominal", "pump_up0_s101", "pump_up0_s102"]
    assert solved == {"nominal": "_nominal", "s101": "_s101"}
    assert list(failed) == ["s102"] and "timestep too small" in failed["s102"]
    decks.clear()
    solved, failed = blocks.pump_run("pump_dn0", "dn0", tags, None, 0.2, tmp_path / "cells",
                                     {"kit": ""}, lambda chosen, suffix: [".control"])
    assert decks == ["pump_dn0"] and failed == {} and set(solved.values()) == {""}
