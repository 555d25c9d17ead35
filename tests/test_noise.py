import math
import pathlib

import numpy as np
import pytest

from tyrinjectclock import noise

F_OUT = 4.0e9
GRID = np.logspace(4, 8, 41)


# integration
def test_flat_phase_noise_matches_closed_form():
    level = 10 ** (-110 / 10)
    psd = np.full_like(GRID, 2 * level)
    expected = math.sqrt(2 * level * (1e8 - 1e4)) / (2 * math.pi * F_OUT)
    assert noise.integrate_rj(GRID, psd, F_OUT) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared_matches_closed_form():
    scale = 3e4
    psd = scale / GRID ** 2
    expected = math.sqrt(scale * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * F_OUT)
    assert noise.integrate_rj(GRID, psd, F_OUT) == pytest.approx(expected, rel=1e-9)


def test_doubled_psd_is_not_the_same_jitter():
    psd = 3e4 / GRID ** 2
    single = noise.integrate_rj(GRID, psd, F_OUT)
    assert noise.integrate_rj(GRID, 2 * psd, F_OUT) == pytest.approx(math.sqrt(2) * single)


def test_band_is_cut_inside_a_wider_grid():
    grid = np.logspace(3, 9, 61)
    psd = np.full_like(grid, 1e-12)
    expected = math.sqrt(1e-12 * (1e8 - 1e4)) / (2 * math.pi * F_OUT)
    assert noise.integrate_rj(grid, psd, F_OUT) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("garble", ["nan", "negative", "short", "narrow", "falling"])
def test_garbled_psd_fails(garble):
    grid, psd = GRID.copy(), 1e4 / GRID ** 2
    if garble == "nan":
        psd[5] = np.nan
    elif garble == "negative":
        psd[5] = -1e-12
    elif garble == "short":
        psd = psd[:-1]
    elif garble == "narrow":
        grid, psd = grid[:-5], psd[:-5]
    else:
        grid = grid[::-1]
    with pytest.raises(noise.NoiseError):
        noise.integrate_rj(grid, psd, F_OUT)


# isf to phase noise
def test_sinusoidal_isf_gives_the_textbook_white_phase_noise():
    q_max, current_psd = 10e-15, 4e-24
    phase = np.arange(64) / 64
    gamma = 0.2 + 0.7 * np.cos(2 * math.pi * phase)
    sensitivity = -gamma / (q_max * 2 * math.pi * F_OUT)
    white, flicker = noise.rate_coefficients(sensitivity ** 2 * current_psd, {})
    assert flicker == 0
    ours = noise.oscillator_psd(1e6, F_OUT, white, 0.0)
    gamma_rms = math.sqrt(0.2 ** 2 + 0.7 ** 2 / 2)
    assert ours == pytest.approx(noise.hajimiri_psd(1e6, gamma_rms, current_psd, q_max), rel=1e-9)
    assert noise.hajimiri_psd(1e6, gamma_rms, current_psd, q_max) == pytest.approx(
        gamma_rms ** 2 * current_psd / (q_max ** 2 * (2 * math.pi * 1e6) ** 2))


def test_flicker_follows_the_isf_dc_value_alone():
    q_max, coefficient = 10e-15, 1e-16
    phase = np.arange(64) / 64
    for dc in (0.1, 0.3):
        gamma = dc + 0.7 * np.cos(2 * math.pi * phase)
        sensitivity = -gamma / (q_max * 2 * math.pi * F_OUT)
        amplitude = sensitivity * math.sqrt(coefficient)
        _, flicker = noise.rate_coefficients(np.zeros(64), {"device": amplitude})
        expected = dc ** 2 * coefficient / (q_max ** 2 * (2 * math.pi) ** 2 * 1e6 ** 3)
        assert noise.oscillator_psd(1e6, F_OUT, 0.0, flicker) == pytest.approx(expected, rel=1e-9)


def test_devices_add_in_power_and_one_device_adds_in_amplitude():
    half = np.ones(8)
    _, apart = noise.rate_coefficients(np.zeros(8), {"first": half, "second": half})
    _, together = noise.rate_coefficients(np.zeros(8), {"both": 2 * half})
    assert apart == pytest.approx(2.0)
    assert together == pytest.approx(4.0)


def test_garbled_cycle_noise_fails():
    with pytest.raises(noise.NoiseError):
        noise.rate_coefficients(np.array([1e-15, -1e-15]), {})
    with pytest.raises(noise.NoiseError):
        noise.rate_coefficients(np.array([]), {})
    with pytest.raises(noise.NoiseError):
        noise.rate_coefficients(np.ones(4), {"device": np.ones(3)})


# timing sources
def test_timing_psd_holds_the_edge_variance_below_half_the_rate():
    variance, rate = (300e-15) ** 2, 250e6
    grid = np.linspace(1, rate / 2, 1001)
    psd = noise.timing_psd(grid, variance, 0.0, rate, F_OUT)
    area = np.trapezoid(psd, grid) / (2 * math.pi * F_OUT) ** 2
    assert area == pytest.approx(variance, rel=1e-3)


def test_split_white_separates_flicker_and_white():
    grid = np.logspace(3, 12, 46)
    white, coefficient = 1e-17, 1e-12
    knee = 1e10
    psd = coefficient / grid + white / (1 + (grid / knee) ** 2)
    area, fitted = noise.split_white(grid, psd)
    assert fitted == pytest.approx(coefficient, rel=0.02)
    assert area == pytest.approx(white * knee * math.pi / 2, rel=0.1)


# edges and kicks
def ramps(count=40, period=250e-12, offset=0.3e-12):
    """Two ramps' edges, alternating, with a fixed offset on the second."""
    times = np.arange(count) * period / 2 + 1e-9
    kinds = np.arange(count) % 2
    return times + offset * kinds, kinds


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_shifts_read_known_delays_of_both_signs(sign):
    reference, kinds = ramps()
    period = 250e-12
    kicks = np.array([1e-9 + 2.3 * period, 1e-9 + 4.45 * period, 1e-9 + 7.1 * period])
    delays = sign * np.array([0.5e-12, -0.2e-12, 1.1e-12])
    kicked = reference.copy()
    for time, delay in zip(kicks, delays):
        kicked[reference > time] += delay
    # an offset between the ramps that grows after the first kick must cancel
    kicked[(reference > kicks[0]) & (kinds == 1)] += 0.05e-12
    found = noise.kick_shifts(reference, kicked, kicks, kinds)
    assert found == pytest.approx(delays, abs=1e-18)


def test_kick_shifts_place_edges_by_their_own_time_and_skip_unsettled_ones():
    period = 250e-12
    reference, kinds = ramps(count=41, period=period)
    # the run's edges are 20 ps early after the kicks before, so the first kick lands 10 ps
    # after edge 10 of the run and 10 ps before it in the free run; edge 14 lands 1 ps after
    # the second kick and takes only half of it
    kicked = reference - 20e-12
    kicks = np.array([kicked[10] + 10e-12, kicked[14] - 1e-12, kicked[15] + 10e-12])
    delays = np.array([0.6e-12, -0.4e-12, 0.3e-12])
    for time, delay in zip(kicks, delays):
        kicked[kicked > time] += delay
    kicked[14] -= delays[1] / 2
    found = noise.kick_shifts(reference, kicked, kicks, kinds, settle=period / 4)
    assert found == pytest.approx(delays, abs=1e-18)
    # read at once, the half-taken edge splits the second kick's delay with the third
    assert noise.kick_shifts(reference, kicked, kicks, kinds, settle=0.0)[2] != pytest.approx(
        delays[2], abs=1e-15)


def test_kick_shifts_fail_on_unpaired_or_missing_edges():
    reference, kinds = ramps()
    kicks = np.array([1.5e-9])
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(reference, reference[:-2], kicks, kinds)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(reference, reference, np.array([]), kinds)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(reference, reference + 200e-12, kicks, kinds)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(reference[:5], reference[:5], np.array([reference[4] + 1e-12]))


def test_kick_phases_and_schedule():
    rising = np.arange(10) * 250e-12
    phases = noise.kick_phases(rising, [0.3 * 250e-12, 2.75 * 250e-12])
    assert phases == pytest.approx([0.3, 0.75])
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(rising, [-1e-12])
    plan = noise.schedule([("ramp_a", j, 1.0) for j in range(20)] + [("lat_a", 0, 1.0)], 20,
                          250e-12, start=1e-9)
    times = np.array([row[3] for row in plan])
    assert np.all(np.diff(times) >= noise.GAP * 250e-12 - 1e-18)
    assert np.mod((times - 1e-9) / 250e-12, 1.0)[:20] == pytest.approx(np.arange(20) / 20, abs=1e-9)


def test_schedule_pauses_after_the_named_series_and_the_windows_find_it():
    period = 250e-12
    nodes = [(node, j, 1.0) for node in ("ramp_a", "lat_a", "sharp_a") for j in range(20)]
    plan = noise.schedule(nodes, 20, period, start=2e-9, pause=4, paused=("ramp_a",))
    times = np.array([row[3] for row in plan])
    assert times[20] - times[19] >= (noise.GAP + 4) * period
    assert np.max(np.diff(times[20:])) < 1.2 * period
    windows = noise.free_windows(plan, period)
    assert len(windows) == 3
    assert windows[0] == (noise.START, pytest.approx(times[0] - noise.KICK_WIDTH))
    assert windows[1][0] == pytest.approx(times[19] + noise.SETTLED * period)
    assert windows[1][1] == pytest.approx(times[20] - noise.KICK_WIDTH)
    assert windows[2][0] == pytest.approx(times[-1] + noise.SETTLED * period)


def drifting(count=120, period=250e-12, drift=4e-15):
    """Two ramps' edges, the period rising by drift over the run, kinds alternating."""
    cycle = np.arange(count // 2)
    base = 0.7e-9 + cycle * period + drift / 2 * cycle ** 2 / len(cycle)
    edges = np.concatenate([base, base + 0.4 * period])
    kinds = np.concatenate([np.zeros(len(cycle), int), np.ones(len(cycle), int)])
    order = np.argsort(edges)
    return edges[order], kinds[order]


def test_free_running_edges_come_back_from_the_kicked_run_alone():
    period = 250e-12
    reference, kinds = drifting(period=period)
    windows = [(0.6e-9, 2.2e-9), (7.0e-9, 8.0e-9), (14.0e-9, math.inf)]
    kicks = np.concatenate([np.arange(2.3e-9, 6.8e-9, 1.05 * period),
                            np.arange(8.1e-9, 13.8e-9, 1.05 * period)])
    delays = 1e-12 * np.sin(np.arange(len(kicks)))
    kicked = reference.copy()
    for time, delay in zip(kicks, delays):
        kicked[reference > time] += delay
    found = noise.free_running(kicked, kinds, windows)
    assert found == pytest.approx(reference, abs=1e-18)
    assert noise.kick_shifts(found, kicked, kicks, kinds) == pytest.approx(delays, abs=1e-18)


def test_free_running_needs_two_edges_of_each_ramp_in_every_window():
    reference, kinds = drifting()
    with pytest.raises(noise.NoiseError):
        noise.free_running(reference, kinds, [(0.6e-9, 0.9e-9), (10e-9, math.inf)])


def test_crossings_both_directions_and_garbled_time():
    time = np.linspace(0, 1, 101)
    wave = np.sin(2 * math.pi * time)
    assert noise.crossings(time, wave, 0.5, rising=True) == pytest.approx([1 / 12], abs=1e-3)
    assert noise.crossings(time, wave, 0.5, rising=False) == pytest.approx([5 / 12], abs=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.crossings(time[::-1], wave, 0.5)
    with pytest.raises(noise.NoiseError):
        noise.crossings(time, wave[:-1], 0.5)


def test_periodic_resample_wraps():
    values = noise.periodic_resample([0.1, 0.9], [1.0, 3.0], np.array([0.0, 0.5, 1.0]))
    assert values == pytest.approx([2.0, 2.0, 2.0])


# linearity of the kicks
def plateau(phase):
    """An ISF of -22 ps/fC over half the cycle with steep sides, zero elsewhere."""
    phase = np.mod(phase, 1.0)
    return -22e3 * np.clip(np.minimum(phase - 0.1, 0.6 - phase) / 0.05, 0, 1)


def linearity_inputs(drift=0.013):
    """Small kicks at every phase and, at the phases of LINEARITY, larger kicks that read the
    same ISF a little off the small kick's phase, as the paired kicks of the run do."""
    grid = np.arange(20) / 20
    isf = {node: (grid, plateau(grid)) for node in noise.LINEARITY}
    table = {}
    for node, indices in noise.LINEARITY.items():
        for k, index in enumerate(indices):
            scale = noise.LINEAR_SCALES[k % 2]
            phase = grid[index] + drift
            table.setdefault((node, scale), []).append((index, phase, float(plateau(phase))))
    return isf, table


def test_linear_kicks_give_unit_ratios_off_the_schedule_phase():
    rows = noise.linearity(*linearity_inputs())
    ratios = noise.check_linearity(rows)
    assert {row[0] for row in rows} == set(noise.LINEARITY)
    assert ratios == pytest.approx(1.0, abs=1e-9)


def changed_kick(node, factor, scale=None):
    """The inputs with one larger kick on node, where the ISF is large, scaled by factor."""
    isf, table = linearity_inputs()
    scale = noise.LINEAR_SCALES[0] if scale is None else scale
    rows = table[(node, scale)]
    wide = next(j for j, row in enumerate(rows) if abs(row[2]) > 15e3)
    index, phase, value = rows[wide]
    rows[wide] = (index, phase, factor * value)
    return isf, table


@pytest.mark.parametrize("node", list(noise.LINEARITY))
@pytest.mark.parametrize("scale", noise.LINEAR_SCALES)
def test_a_large_kick_that_does_half_again_fails_the_estimate(node, scale):
    rows = noise.linearity(*changed_kick(node, 1.5, scale))
    assert max(abs(row[3] - 1) for row in rows) == pytest.approx(0.5, abs=1e-9)
    with pytest.raises(noise.NoiseError, match=f"not linear.*{node}"):
        noise.check_linearity(rows)


def test_a_kick_of_the_wrong_sign_reads_minus_one_and_fails():
    rows = noise.linearity(*changed_kick("ramp_b", -1.0, noise.LINEAR_SCALES[1]))
    assert min(row[3] for row in rows) == pytest.approx(-1.0, abs=1e-9)
    with pytest.raises(noise.NoiseError, match="not linear"):
        noise.check_linearity(rows)


def test_the_limit_is_the_stated_one_either_side():
    for factor, fails in ((1 + 0.99 * noise.LINEAR_LIMIT, False), (1 + 1.01 * noise.LINEAR_LIMIT, True),
                          (1 - 0.99 * noise.LINEAR_LIMIT, False), (1 - 1.01 * noise.LINEAR_LIMIT, True)):
        rows = noise.linearity(*changed_kick("sharp_a", factor))
        if fails:
            with pytest.raises(noise.NoiseError):
                noise.check_linearity(rows)
        else:
            noise.check_linearity(rows)


def test_a_quadratic_response_beyond_the_limit_fails():
    # delay a q + b q^2: the small kick reads a (1 + x), the kick of twice the charge a (1 + 2x)
    for x, fails in ((0.05, False), (0.1, True)):
        isf, table = linearity_inputs()
        small = {node: (phases, values * (1 + x)) for node, (phases, values) in isf.items()}
        large = {key: [(index, phase, value * (1 + 2 * x) if key[1] > 0 else value * (1 - 2 * x))
                       for index, phase, value in rows] for key, rows in table.items()}
        rows = noise.linearity(small, large)
        if fails:
            with pytest.raises(noise.NoiseError, match="not linear"):
                noise.check_linearity(rows)
        else:
            noise.check_linearity(rows)


def test_a_missing_or_non_finite_ratio_fails():
    isf, table = linearity_inputs()
    with pytest.raises(noise.NoiseError, match="lat_a"):
        noise.check_linearity(noise.linearity(isf, {key: rows for key, rows in table.items()
                                                    if key[0] != "lat_a"}))
    with pytest.raises(noise.NoiseError):
        noise.check_linearity(noise.linearity(isf, {}))
    rows = noise.linearity(isf, table)
    rows[0] = rows[0][:3] + (float("nan"),)
    with pytest.raises(noise.NoiseError, match="not linear"):
        noise.check_linearity(rows)


# the kicked run, made up: edges of both ramps and outp moved by each kick's delay
PERIOD = 250e-12


def made_up_isf(node, phase):
    """ISF in s/C: broad on the ramps, narrow on the latch and slope-enhancement nodes."""
    phase = np.mod(phase, 1.0)
    if node.startswith("ramp"):
        return plateau(phase - (0.0 if node == "ramp_a" else 0.5)) / 4
    centre = {"lat_a": 0.9, "lat_b": 0.4, "sharp_a": 0.4, "seb_a": 0.42}[node]
    height = {"lat": 0.6e3, "sharp": 14e3, "seb": -1.4e3}[node.split("_")[0]]
    gap = np.mod(phase - centre + 0.5, 1.0) - 0.5
    return height * np.exp(-0.5 * (gap / 0.04) ** 2)


def made_up_run(quadratic=None, wrong=None):
    """A run of the schedule's kicks on a free-running oscillator: the delay of a kick of
    charge q at phase p is made_up_isf q + b q^2, with b = quadratic[node] times the small
    kick's q made_up_isf, and a kick at (node, index, scale) in wrong delays the other way."""
    plan = noise.schedule(noise.kick_list(), noise.PHASES, PERIOD,
                          start=noise.START + noise.FREE * PERIOD, pause=noise.PAUSE,
                          paused=noise.PAUSED)
    stop = plan[-1][3] + (noise.SETTLED + noise.FREE + 1) * PERIOD
    nominal = []
    for n in range(int(stop / PERIOD) + 1):
        nominal += [(n * PERIOD, "outp"), ((n + 0.15) * PERIOD, "ramp_a"),
                    ((n + 0.65) * PERIOD, "ramp_b")]
    shift, pending, last_rise = 0.0, list(plan), None
    edges = {"outp": [], "ramp_a": [], "ramp_b": []}
    for at, kind in nominal:
        while pending and pending[0][3] < at + shift:
            node, index, scale, time = pending.pop(0)
            phase = (time - last_rise) / PERIOD
            small = noise.CHARGE[node.split("_")[0]]
            linear = made_up_isf(node, phase)
            bend = (quadratic or {}).get(node, 0.0) * linear / small
            delay = linear * scale * small + bend * (scale * small) ** 2
            shift += -delay if (node, index, scale) in (wrong or ()) else delay
        edges[kind].append(at + shift)
        if kind == "outp":
            last_rise = at + shift
    time = np.arange(0, stop, 0.5e-12)
    waves = {}
    for kind, times in edges.items():
        times = np.array(times)
        # ramps rise through 35% of their swing at the edge; outp through vdd/2
        level = noise.RAMP_LEVEL if kind != "outp" else 0.5
        up, down = times - level * 20e-12, times + (1 - level) * 20e-12
        points = np.column_stack([up, down, down + 80e-12, down + 100e-12]).ravel()
        values = np.tile([0.0, 1.0, 1.0, 0.0], len(times))
        waves[kind] = np.interp(time, points, values)
    return plan, (time, waves)


def test_the_made_up_run_gives_back_its_isf_and_unit_ratios(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    plan, run = made_up_run()
    isf, ratios, f0, scatter = noise.sensitivity({"vdd": 1.0}, plan, run, PERIOD)
    assert scatter < 1e-18
    assert f0 == pytest.approx(1 / PERIOD, rel=1e-9)
    for node in noise.KICKED:
        phases, values = isf[node]
        assert values == pytest.approx(made_up_isf(node, phases), abs=1e-3 * 14e3)
    # the narrow ISF read between its samples at the larger kick's phase
    assert ratios == pytest.approx(1.0, abs=0.05)
    assert (tmp_path / "isf_linearity.txt").exists()


@pytest.mark.parametrize("node", ["sharp_a", "lat_a", "ramp_b"])
def test_a_kick_response_that_is_not_linear_fails_the_estimate(tmp_path, monkeypatch, node):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    plan, run = made_up_run(quadratic={node: 0.3})
    with pytest.raises(noise.NoiseError, match=f"not linear.*{node}"):
        noise.sensitivity({"vdd": 1.0}, plan, run, PERIOD)


def test_a_larger_kick_of_the_wrong_sign_fails_the_estimate(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    wrong = [row[:3] for row in noise.kick_list() if row[0] == "sharp_a" and row[2] != 1.0]
    plan, run = made_up_run(wrong=wrong)
    with pytest.raises(noise.NoiseError, match="not linear"):
        noise.sensitivity({"vdd": 1.0}, plan, run, PERIOD)


def test_larger_kicks_follow_their_small_kick_one_period_on():
    plan = noise.schedule(noise.kick_list(), noise.PHASES, PERIOD, start=2e-9)
    for before, after in zip(plan[:-1], plan[1:]):
        if after[2] != 1.0:
            assert after[:2] == before[:2]
            assert after[3] - before[3] == pytest.approx(noise.PAIR_GAP * PERIOD, rel=1e-9)
    scales = [row[2] for row in plan]
    assert scales.count(1.0) == len(noise.KICKED) * noise.PHASES
    assert len(scales) - scales.count(1.0) == sum(len(v) for v in noise.LINEARITY.values())
    assert set(noise.SENSED) >= {"seb_a", "seb_b", "sharp_b"}


@pytest.mark.parametrize("smooth", [True, False])
def test_kick_sources_carry_the_charge(smooth):
    lines = noise.kick_source("ramp_a", [(1.0, 2e-9), (-2.0, 3e-9)], smooth=smooth)
    text = " ".join(lines)
    if smooth:
        assert "pwl" not in text and len(lines) == 2
        # steps of the behavioural source times the coupling capacitance
        steps = [float(term.split("*")[0]) for term in lines[0].split("v=0")[1].split("(time")[0:1]]
        assert 2 * steps[0] * noise.KICK_COUPLING == pytest.approx(noise.CHARGE["ramp"])
        assert lines[1].split()[-1] == f"{noise.KICK_COUPLING:g}"
    else:
        assert "pwl(" in text


def test_flicker_header_scales_every_card_and_refuses_cards_of_its_own(tmp_path, monkeypatch):
    cards = tmp_path / "cards.pm"
    cards.write_text(".model nmos_rvt bsimcmg_va type = 1\n* general\n+version = 107\n"
                     ".model pmos_rvt bsimcmg_va type = -1\n+version = 107\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.include {cards}\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    path = noise.flicker_header(tmp_path, 10)
    text = path.read_text()
    assert str(cards) not in text and ".param vdd=0.7" in text
    copy = pathlib.Path(text.split(".include ")[1].split()[0]).read_text()
    assert copy.count("+noia = 6.25e+40 noib = 3.125e+25 noic = 8.75e+08") == 2
    assert copy.index("+noia") < copy.index("+version")
    cards.write_text(".model nmos_rvt bsimcmg_va type = 1\n+noia = 1e40\n")
    with pytest.raises(noise.NoiseError):
        noise.flicker_header(tmp_path, 10)


def test_edges_that_scatter_in_the_free_running_stretches_fail_the_estimate(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    plan, (time, waves) = made_up_run()
    # 20 fs of scatter, every fourth period, as a time step that does not resolve the edges
    rising = noise.crossings(time, waves["ramp_a"], noise.RAMP_LEVEL, rising=True)
    moved = waves["ramp_a"].copy()
    for index, edge in enumerate(rising):
        if index % 4 == 1:
            span = (time > edge - 30e-12) & (time < edge + 30e-12)
            moved[span] = np.interp(time[span] - 20e-15, time, waves["ramp_a"])
    with pytest.raises(noise.NoiseError, match="scatter"):
        noise.sensitivity({"vdd": 1.0}, plan, (time, dict(waves, ramp_a=moved)), PERIOD)
