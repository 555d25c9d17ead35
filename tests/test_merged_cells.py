import pytest

from tyrinjectclock import ngspice

CELL = """
.subckt INVx9_TEST VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
x_PM_INVx9_TEST%A vss A N_M0_g N_M1_g PM_INVx9_TEST%A
x_PM_INVx9_TEST%Y vss Y N_M0_d N_M1_d PM_INVx9_TEST%Y
cc_1 N_M0_d N_M0_g 0.001f
.ends
.subckt PM_INVx9_TEST%A vss 1 2 3
r1 1 4 2.5 $w=1
r2 4 2 0.4
r3 4 3 14.6
c1 4 vss 0.02f
.ends
.subckt PM_INVx9_TEST%Y vss 1 2 3
r1 1 2 0.3
r2 1 3 10.2
+ $X=0.1
c1 1 vss 0.03f
c2 2 3 0.005f
.ends
"""


def test_resistors_merge_into_the_ports():
    text = ngspice.merged_cell(CELL, "INVx9_TEST")
    lines = text.splitlines()
    assert lines[0] == ".subckt INVx9_TEST VSS VDD A Y"
    assert "NM0 y a vss vss nmos_rvt L=2e-08 nfin=3 " + ngspice.junction(3) in lines
    assert "NM1 y a vdd vdd pmos_rvt L=2e-08 nfin=2 " + ngspice.junction(2) in lines
    assert not any(line.lower().startswith("r") for line in lines)


def test_capacitors_are_kept_on_merged_nodes():
    lines = ngspice.merged_cell(CELL, "INVx9_TEST").splitlines()
    capacitors = sorted(line.split()[1:] for line in lines if line.startswith("c"))
    # the 5 aF between two pieces of Y is shorted out, the coupling to the input stays
    assert capacitors == [["a", "vss", "0.02f"], ["y", "a", "0.001f"], ["y", "vss", "0.03f"]]


def test_junction_scales_with_fins():
    assert ngspice.junction(1) == "asej=0.729f adej=0.729f psej=108n pdej=108n"
    assert ngspice.junction(4) == "asej=2.916f adej=2.916f psej=270n pdej=270n"


def test_missing_cell_or_part_fails():
    with pytest.raises(ngspice.SimulationError):
        ngspice.merged_cell(CELL, "INVx8_TEST")
    with pytest.raises(ngspice.SimulationError):
        ngspice.merged_cell(CELL.replace(".subckt PM_INVx9_TEST%Y", ".subckt PM_OTHER"),
                            "INVx9_TEST")
    with pytest.raises(ngspice.SimulationError):
        ngspice.merged_cell(CELL.replace(" nfin=2", ""), "INVx9_TEST")


def test_ports_joined_by_a_resistor_fail():
    shorted = CELL.replace("r2 4 2 0.4", "r2 4 vss 0.4")
    with pytest.raises(ngspice.SimulationError, match="joins ports"):
        ngspice.merged_cell(shorted, "INVx9_TEST")


def test_files_are_named_after_their_cells(tmp_path, monkeypatch):
    netlist = tmp_path / "asap7/netlist/asap7sc7p5t_28_R.sp"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(CELL + CELL.replace("INVx9_TEST", "INVx8_TEST"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    one = ngspice.merged_kit_cells(tmp_path, ["INVx9_TEST"])
    both = ngspice.merged_kit_cells(tmp_path, ["INVx9_TEST", "INVx8_TEST"])
    assert one != both
    assert ".subckt INVx8_TEST" not in one.read_text()
    assert ".subckt INVx8_TEST" in both.read_text() and ".subckt INVx9_TEST" in both.read_text()
