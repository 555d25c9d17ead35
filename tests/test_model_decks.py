import re

import pytest

from tyrinjectclock import blocks, ngspice, tuning

CORNER = {"name": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0, "cwire": 1.5e-16}
KIT_NAME = re.compile(r"\b\w+_ASAP7_75t_R\b", re.I)
BREAKPOINT_SOURCE = re.compile(r"\b(pwl|pulse)\s*\(", re.I)
DRIVER = re.compile(r"\bbench_(buffer|inverter)\b")


def fake_paths(tmp_path):
    kit = tmp_path / "kit_merged_test.sp"
    kit.write_text("* merged kit cells\n")
    return {"kit": kit, "bypass": tmp_path / "ico_bypass.sp"}


def model_decks(tmp_path):
    """Every deck text that the model's block measurements run, by name, and the injection
    bench's deck."""
    paths = fake_paths(tmp_path)
    vdd = CORNER["vdd"]
    netlist = tmp_path / "paths_cells.spice"
    names = {f"{cell}_{role}": f"{cell}_{role}_nominal" for role, cell in blocks.DETECTOR_ROLES}
    copies = [blocks.PATHS_COPY.format(tag="nominal", **names)]
    pump_sources = blocks.PUMP_SOURCES.format(kit=paths["kit"], cells=netlist, control=0.2)
    return {
        "tune": tuning.deck(CORNER, paths, [(16, 0.2, "tune_0")]),
        "injection": blocks.injection_deck(CORNER, paths, 16, 0.3, 0.9, 0.1,
                                           [(1e-9, "inj_0"), (1.0, "inj_1")], 1.5e-9),
        "inj_bench": blocks.pulse_deck(paths, vdd, [(16, 0.3, 1e-9, "inj_0")], 1.5e-9),
        "zero": blocks.zero_deck(CORNER, paths, 16, 0.3, 0.9, 0.1),
        "detector": blocks.detector_deck(CORNER),
        "pump": blocks.pump_deck(["op"]),
        "bias_start": blocks.start_deck(CORNER),
        "paths": blocks.paths_deck(CORNER, netlist, copies, "v(inj_nominal)", 2e-12, 0.25e-9,
                                   "uic"),
        "pump_mismatch": "\n".join([pump_sources, blocks.pump_drive("up0")]
                                   + blocks.pump_copies(["up0"], ["nominal"])),
    }


# decks whose kit cells are outp and outn loads in merged form (the tuning chain's) or sit in an
# included load file (the serializer load of the detector zero and the injection sweep)
KIT_LOADS = ("tune", "injection", "inj_bench", "zero")


@pytest.mark.parametrize("name", ["tune", "injection", "inj_bench", "zero", "detector", "pump",
                                  "bias_start", "paths", "pump_mismatch"])
def test_model_decks_have_no_breakpoint_source_and_no_cshunt(tmp_path, name):
    deck = model_decks(tmp_path)[name]
    assert not BREAKPOINT_SOURCE.search(deck), name
    assert "cshunt" not in deck.lower()


@pytest.mark.parametrize("name", ["detector", "pump", "bias_start", "paths", "pump_mismatch"])
def test_decks_without_kit_loads_name_no_kit_cell(tmp_path, name):
    deck = model_decks(tmp_path)[name]
    assert not KIT_NAME.findall(deck), name
    assert "kit_merged" not in deck and "kit_cells" not in deck


@pytest.mark.parametrize("name", KIT_LOADS)
def test_kit_cells_come_from_the_merged_file(tmp_path, name):
    paths = fake_paths(tmp_path)
    deck = model_decks(tmp_path)[name]
    assert f".include {paths['kit']}" in deck
    assert {cell.lower() for cell in KIT_NAME.findall(deck)} <= {
        cell.lower() for cell in blocks.KIT}


@pytest.mark.parametrize("name", ["tune", "injection", "inj_bench", "zero", "detector", "pump",
                                  "bias_start", "paths"])
def test_bench_drivers_are_included_where_used(tmp_path, name):
    deck = model_decks(tmp_path)[name]
    assert DRIVER.search(deck), name
    assert f".include {tuning.DRIVERS}" in deck


def test_every_edge_is_a_b_source(tmp_path):
    for name, deck in model_decks(tmp_path).items():
        for line in deck.splitlines():
            if re.match(r"[bB]\w*\s", line):
                assert "tanh((time" in line, (name, line)


def circuit_lines(deck):
    """The element and option lines of a deck ahead of its transient, sources and the solver
    option left out."""
    lines = deck.split(".tran")[0].splitlines()
    return [line for line in lines
            if line.strip() and not re.match(r"[bv]\w*\s|\.param tref|\.option klu", line)]


def test_injection_sweep_runs_on_the_detector_zero_circuit(tmp_path):
    decks = model_decks(tmp_path)
    assert circuit_lines(decks["injection"]) == circuit_lines(decks["zero"])
    for name in ("xinj_latch", "xpulse_replica", "xout_buffer", "xdivider", "Cw_inj "):
        assert name in decks["injection"], name
    assert ".tran 1p " in decks["injection"]
    assert decks["injection"].count("alterparam tref=") == 2


def test_injection_sweep_holds_the_divided_data_low(tmp_path):
    deck = model_decks(tmp_path)["injection"]
    assert re.search(r"^vdivided divided_src 0 0$", deck, re.M)
    assert "bdivided" not in deck


def test_detector_set_pulses_keep_their_width():
    # the pulse sources had 20 ps flat and 3 ps ramps, 23 ps between middle crossings
    low, high = blocks.DETECTOR_SET
    assert high - low == pytest.approx(23e-12)
    assert blocks.DETECTOR_REFERENCE[1] - blocks.DETECTOR_REFERENCE[0] == pytest.approx(0.5e-9)


def test_merged_kit_cells_have_no_resistor_and_no_bare_node(tmp_path):
    """The kit cells of the model decks, as tuning.paths writes them, keep a capacitor on every
    node inside a cell and no resistor."""
    text = tuning.paths(tmp_path, blocks.KIT)["kit"].read_text()
    cells = re.findall(r"^\.subckt (\S+) (.*?)$(.*?)^\.ends", text, re.M | re.S)
    assert {name.lower() for name, _, _ in cells} == {cell.lower() for cell in blocks.KIT}
    for name, ports, body in cells:
        ports = {port.lower() for port in ports.split()}
        lines = [line.split() for line in body.strip().splitlines()]
        assert not [words for words in lines if words[0][0] in "rR"], name
        devices = {node.lower() for words in lines if words[0][0] in "nN" for node in words[1:5]}
        capacitors = {node.lower() for words in lines if words[0][0] in "cC"
                      for node in words[1:3]}
        assert devices - ports <= capacitors, name
        assert all("asej=" in " ".join(words) for words in lines if words[0][0] in "nN"), name


def test_every_copy_of_the_detector_paths_has_its_bench_drivers():
    copy = blocks.PATHS_COPY.format(tag="s101", **{f"{cell}_{role}": "x"
                                                   for role, cell in blocks.DETECTOR_ROLES})
    assert copy.count("bench_buffer") == 4
    assert not KIT_NAME.findall(copy)


def test_a_missing_kit_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        tuning.paths(tmp_path, ("NOSUCHCELL_ASAP7_75t_R",))
