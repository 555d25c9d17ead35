"""Plots of the datasheet, each drawn from a sign-off run folder or the committed records.

Every function writes one PNG about 800 pixels wide and raises FileNotFoundError or ValueError
with the file's name where an input is missing or cannot be read. layout() needs the klayout
module ($PYTHON_EXE), the others matplotlib (python3).
"""

import json
import math
import pathlib
import re
import textwrap

from tyrinjectclock import tuning as tuning_chain

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
DPI = 100
WINDOW_ENDS = (0.20, 0.45)
TARGETS = ((12, 3.0, 3.375, "tab:orange"), (16, 4.0, 4.5, "tab:purple"))
OSCILLATOR_RANGE = (2.8, 4.8)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# the loop bench's lock test, the widest phase_ok window that the specification allows
PHASE_WINDOW_PS = 30.0

NOISE_LABELS = {"oscillator": "oscillator", "injection": "pulse generator and injection",
                "loop": "tracking loop", "detector": "divider and detector", "buffer": "buffer",
                "total": "total", "free_running": "free-running oscillator core"}


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    return pyplot


def _save(figure, output):
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    _pyplot().close(figure)


def _text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    return path.read_text(errors="replace")


def _figure(text, name, path):
    """The number of a 'name = number' line of a bench log."""
    match = re.search(rf"^{name} = ({NUMBER})\s*$", text, re.M)
    if not match:
        raise ValueError(f"{path}: no {name} line")
    return float(match.group(1))


def _commit(notes):
    found = {match.group(1) for note in notes for match in re.finditer(r"commit (\S+?),?(?:\s|$)",
                                                                       note)}
    return "commit " + ", ".join(sorted(found)) if found else "no commit named"


def tuning(records, output):
    """Tuning curves at every corner from records/tuning/<corner>.csv, both window ends and every
    code, with the target ranges of both ratios and the specification's oscillator range."""
    records = pathlib.Path(records)
    tables, notes = {}, []
    for corner in CORNERS:
        path = records / "tuning" / f"{corner}.csv"
        note, table = tuning_chain.read_table(path)
        for end in WINDOW_ENDS:
            missing = [code for code in range(32) if (code, end) not in table]
            if missing:
                raise ValueError(f"{path}: no vctrl {end:.2f} V row at codes {missing}")
        temperature = re.search(rf"\b{corner}, ({NUMBER}) C\b", " ".join(note))
        if not temperature:
            raise ValueError(f"{path}: the comment line names no corner and temperature")
        tables[corner] = (table, float(temperature.group(1)))
        notes += note

    pyplot = _pyplot()
    figure, (whole, near) = pyplot.subplots(1, 2, figsize=(8.8, 4.6),
                                            gridspec_kw={"width_ratios": (1, 1.15)})
    codes = list(range(32))
    for axes in (whole, near):
        for ratio, low, high, colour in TARGETS:
            axes.axhspan(low, high, color=colour, alpha=0.18, linewidth=0)
        for edge in OSCILLATOR_RANGE:
            axes.axhline(edge, color="0.35", linestyle=":", linewidth=1)
        for corner, (table, temperature) in tables.items():
            bottom = [table[code, WINDOW_ENDS[0]] for code in codes]
            top = [table[code, WINDOW_ENDS[1]] for code in codes]
            axes.fill_between(codes, bottom, top, color=COLOURS[corner], alpha=0.15, linewidth=0)
            axes.plot(codes, bottom, color=COLOURS[corner], linestyle="--", marker=".",
                      markersize=3, linewidth=1)
            axes.plot(codes, top, color=COLOURS[corner], marker=".", markersize=3, linewidth=1,
                      label=f"{corner}, {temperature:g} C")
        axes.set_xlabel("band code")
        axes.grid(True, alpha=0.3)
    whole.set_ylabel("free-running frequency (GHz)")
    whole.set_xlim(-0.5, 31.5)
    whole.set_title("every code", fontsize=9)

    near.set_ylim(OSCILLATOR_RANGE[0] - 0.3, OSCILLATOR_RANGE[1] + 0.3)
    near.set_xlim(-0.5, 31.5)
    near.set_title(f"{OSCILLATOR_RANGE[0] - 0.3:g} to {OSCILLATOR_RANGE[1] + 0.3:g} GHz",
                   fontsize=9)
    for ratio, low, high, colour in TARGETS:
        near.text(0.99, (high + low) / 2, f"N = {ratio}, {low:g} to {high:g} GHz",
                  transform=near.get_yaxis_transform(), ha="right", va="center", fontsize=7,
                  color="0.15", bbox={"facecolor": "white", "alpha": 0.7, "linewidth": 0,
                                      "pad": 1})

    from matplotlib.lines import Line2D

    handles, labels = whole.get_legend_handles_labels()
    from matplotlib.patches import Patch

    handles += [Line2D([], [], color="0.2"), Line2D([], [], color="0.2", linestyle="--")]
    labels += [f"vctrl {WINDOW_ENDS[1]:.2f} V", f"vctrl {WINDOW_ENDS[0]:.2f} V"]
    for ratio, low, high, colour in TARGETS:
        handles.append(Patch(color=colour, alpha=0.3, linewidth=0))
        labels.append(f"N = {ratio} target, {low:g} to {high:g} GHz")
    handles.append(Line2D([], [], color="0.35", linestyle=":"))
    labels.append(f"specified range, {OSCILLATOR_RANGE[0]:g} to {OSCILLATOR_RANGE[1]:g} GHz")
    whole.legend(handles, labels, loc="upper left", fontsize=7)
    temperatures = sorted({temperature for _, temperature in tables.values()})
    figure.suptitle(f"Free-running tuning curves at {', '.join(f'{value:g}' for value in temperatures)}"
                    f" C, tuning bench on the schematic, records/tuning ({_commit(notes)})",
                    fontsize=9)
    figure.tight_layout()
    _save(figure, output)


def _model_curve(path):
    """t_phi and D of the model bench's injection sweep in ps, from its parameter file."""
    try:
        data = json.loads(_text(path))
        tphi = [float(value) * 1e12 for value in data["injection_tphi_s"]]
        delay = [float(value) * 1e12 for value in data["injection_delay_s"]]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as failure:
        raise ValueError(f"{path}: no injection sweep ({failure})") from None
    if len(tphi) < 3 or len(tphi) != len(delay) or any(b <= a for a, b in zip(tphi, tphi[1:])):
        raise ValueError(f"{path}: the injection sweep is not a rising t_phi list with its D")
    return tphi, delay


def _loop_lock(path):
    """The transistor loop's t_phi in lock (ps), or the reason there is none."""
    if not path.exists():
        return None, "not run"
    text = _text(path)
    if not re.search(r"^locked = 1\s*$", text, re.M):
        return None, "no lock"
    return _figure(text, "tphi_ps", path), None


def injection(run, output):
    """D(t_phi) at every corner from the model bench of a sign-off run, with the model's lock
    point and foot and the transistor loop's t_phi in lock."""
    import numpy as np
    from scipy import interpolate

    run = pathlib.Path(run)
    curves = {}
    for corner in CORNERS:
        folder = run / "spec/model" / corner
        tphi, delay = _model_curve(folder / f"model_{corner}.json")
        log = folder / "command.log"
        text = _text(log)
        lock, foot = _figure(text, "tphi_lock_ps", log), _figure(text, "foot_ps", log)
        loop, reason = _loop_lock(run / "spec/loop" / corner / "command.log")
        curves[corner] = (tphi, delay, lock, foot, loop, reason)

    pyplot = _pyplot()
    figure, (whole, near) = pyplot.subplots(1, 2, figsize=(8.8, 4.6),
                                            gridspec_kw={"width_ratios": (1.1, 1)})
    for axes, span in ((whole, None), (near, (-35.0, 15.0))):
        for corner, (tphi, delay, lock, foot, loop, reason) in curves.items():
            colour = COLOURS[corner]
            shape = interpolate.PchipInterpolator(tphi, delay)
            axis = np.linspace(tphi[0], tphi[-1], 600)
            axes.plot(axis, shape(axis), color=colour, linewidth=1.2, label=corner)
            axes.plot(tphi, delay, ".", color=colour, markersize=5)
            axes.plot(lock, shape(lock), "o", color=colour, markersize=7,
                      markeredgecolor="black")
            axes.plot(foot, shape(foot), "s", color="white", markersize=7,
                      markeredgecolor=colour, markeredgewidth=1.5)
            if loop is not None:
                axes.plot(loop, shape(loop), "^", color=colour, markersize=8,
                          markeredgecolor="black")
        if span:
            axes.set_xlim(*span)
            low = min(min(d for t, d in zip(c[0], c[1]) if span[0] <= t <= span[1])
                      for c in curves.values())
            high = max(max(d for t, d in zip(c[0], c[1]) if span[0] <= t <= span[1])
                       for c in curves.values())
            axes.set_ylim(low - 0.5, high + 1.0)
        axes.set_xlabel("t_phi, pulse after the outp rise that starts ramp_a (ps)")
        axes.grid(True, alpha=0.3)
    whole.set_ylabel("D(t_phi), delay of the next outp fall (ps)")
    whole.set_title("whole injection sweep", fontsize=9)
    near.set_title("near the lock point", fontsize=9)

    from matplotlib.lines import Line2D

    handles, labels = whole.get_legend_handles_labels()
    handles += [Line2D([], [], linestyle="", marker=".", color="0.3", markersize=6),
                Line2D([], [], linestyle="", marker="o", color="0.6", markeredgecolor="black"),
                Line2D([], [], linestyle="", marker="s", color="white", markeredgecolor="0.3"),
                Line2D([], [], linestyle="", marker="^", color="0.6", markeredgecolor="black")]
    labels += ["transistor sweep point", "model lock point (tphi_lock_ps)", "foot (foot_ps)",
               "transistor loop in lock (tphi_ps)"]
    missing = [f"{corner} {curve[5]}" for corner, curve in curves.items() if curve[4] is None]
    if missing:
        handles.append(Line2D([], [], linestyle=""))
        labels.append(f"no transistor loop lock: {', '.join(missing)}")
    near.legend(handles, labels, loc="upper left", fontsize=7)
    figure.suptitle(f"D(t_phi) from the model bench's transistor injection sweep (schematic), "
                    f"lines the model's interpolation,\nlock points from the model and the loop "
                    f"bench of the same sign-off run (schematic), N = 16 at 250 MHz", fontsize=9)
    figure.tight_layout()
    _save(figure, output)


CYCLE = re.compile(rf"^cycle\s+(\d+) count\s+(\d+) error_ps\s+({NUMBER}) vctrl ({NUMBER}) "
                   rf"nz ({NUMBER}) tphi_ps\s+(\S+) d_ps\s+(\S+) model_error_ps\s+({NUMBER})\s*$")


def lock_transient(run, output, corner="tt"):
    """Per-cycle detector error and vctrl of the loop bench's lock run at one corner, from the
    cycle lines of its command.log, with the model's error for the same start."""
    path = pathlib.Path(run) / "spec/loop" / corner / "command.log"
    text = _text(path)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("cycle "):
            continue
        match = CYCLE.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: garbled cycle line {line!r}")
        rows.append((int(match.group(1)), float(match.group(3)), float(match.group(4)),
                     float(match.group(8))))
    if len(rows) < 2 or [row[0] for row in rows] != list(range(len(rows))):
        raise ValueError(f"{path}: no run of cycle lines from cycle 0")
    setting = re.search(r"^run: loop at (\S+), whole transistor loop, N = (\d+) at (\S+) MHz .*"
                        r"reference (\S+) ps early", text, re.M)
    if not setting:
        raise ValueError(f"{path}: no run line of the lock run")
    name, ratio, reference, early = setting.groups()
    heading = (f"Lock transient, loop bench at {name}, whole transistor loop (schematic)\n"
               f"N = {ratio} at {reference} MHz, reference {early} ps early, model from the "
               f"bench's own block measurements")
    _lock_figure([row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows],
                 [row[2] for row in rows], heading, PHASE_WINDOW_PS, output)


def _lock_figure(cycles, errors_ps, model_ps, vctrl_v, heading, window_ps, output):
    """The lock transient's drawing, shared with the loop bench's own plot."""
    pyplot = _pyplot()
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(8.0, 5.0))
    upper.axhspan(-window_ps, window_ps, color="tab:green", alpha=0.12, linewidth=0,
                  label=f"phase_ok window, |error| up to {window_ps:g} ps")
    upper.axhline(0, color="0.5", linewidth=0.8)
    upper.plot(cycles, errors_ps, marker=".", color="tab:blue", label="transistors")
    if model_ps is not None:
        upper.plot(cycles, model_ps, linestyle="--", color="0.3", linewidth=1, label="model")
    upper.set_ylabel("detector error,\ndiv_edge - ref_edge (ps)")
    upper.legend(loc="upper right", fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.plot(cycles, vctrl_v, marker=".", color="tab:red")
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("reference cycle from the start")
    lower.grid(True, alpha=0.3)
    figure.suptitle(heading, fontsize=9)
    figure.tight_layout()
    _save(figure, output)


def _noise_table(path):
    """Comment lines, columns and rows of a phase noise table in dBc/Hz."""
    notes, header, rows = [], None, []
    for number, line in enumerate(_text(path).splitlines(), 1):
        if line.startswith("#"):
            notes.append(line.lstrip("# ").strip())
            continue
        words = [word.strip() for word in line.split(",")]
        if header is None:
            header = words
            if header[0] != "frequency_hz" or len(header) < 2 or not all(
                    name.endswith("_dbc_hz") for name in header[1:]):
                raise ValueError(f"{path}:{number}: header is not frequency_hz and "
                                 f"<source>_dbc_hz columns")
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled row {line!r}") from None
        if len(values) != len(header) or not values[0] > 0 or not all(map(math.isfinite, values)):
            raise ValueError(f"{path}:{number}: garbled row {line!r}")
        rows.append(values)
    if header is None or len(rows) < 2:
        raise ValueError(f"{path}: no phase noise rows")
    return notes, [name.removesuffix("_dbc_hz") for name in header[1:]], rows


def phase_noise(records, output):
    """L(f) at tt by source from records/noise/phase_noise_tt.csv (columns frequency_hz and
    <source>_dbc_hz, the total and the free-running core among them where present)."""
    path = pathlib.Path(records) / "noise" / "phase_noise_tt.csv"
    notes, sources, rows = _noise_table(path)
    frequency = [row[0] for row in rows]

    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(8.0, 4.8))
    for index, name in enumerate(sources, 1):
        values = [row[index] for row in rows]
        style = {"total": {"color": "black", "linewidth": 2},
                 "free_running": {"color": "black", "linestyle": ":"}}.get(name, {})
        axes.semilogx(frequency, values, label=NOISE_LABELS.get(name, name.replace("_", " ")),
                      **style)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    note = textwrap.fill(notes[0] if notes else "no comment line", 110)
    axes.set_title(f"Phase noise in lock by source at tt, records/noise (model estimate)\n"
                   f"{note}", fontsize=8)
    figure.tight_layout()
    _save(figure, output)


METALS = (("M1", 19, 0x9dc3e6), ("M2", 20, 0xd62728), ("M3", 30, 0x2ca02c),
          ("M4", 40, 0xff8c00), ("M5", 50, 0x7b3fbf), ("M6", 60, 0x5a3a1a))
PIN_TEXTS = 2
LAYOUT_PIXELS = 820
LABEL_HEIGHT = 0.4
LABEL_REACH = 1.2
LABEL_ROOM = 5.8


def _spread(positions, gap, low, high):
    """Label positions in rising order at least gap apart, kept near their pins and inside
    low..high."""
    placed = []
    for value in positions:
        placed.append(max(value, placed[-1] + gap) if placed else max(value, low))
    if placed and placed[-1] > high:
        placed[-1] = high
        for index in range(len(placed) - 2, -1, -1):
            placed[index] = min(placed[index], placed[index + 1] - gap)
    return placed


def _indexed_png(pixels, output):
    """A PixelBuffer written as an 8-bit palette PNG, several times smaller than KLayout's RGB
    one for a drawing of a few dozen colours."""
    import struct
    import zlib

    import numpy as np

    data = pixels.to_bytes()
    width, height = struct.unpack("<II", data[:8])
    colours = np.frombuffer(data[8:], dtype="<u4").reshape(height, width) & 0xFFFFFF
    palette, index = np.unique(colours, return_inverse=True)
    if len(palette) > 256:
        raise ValueError(f"{output}: {len(palette)} colours do not fit a palette")
    rows = np.zeros((height, width + 1), dtype=np.uint8)
    rows[:, 1:] = index.reshape(height, width)

    def chunk(kind, body):
        return (struct.pack(">I", len(body)) + kind + body
                + struct.pack(">I", zlib.crc32(kind + body) & 0xFFFFFFFF))

    table = b"".join(struct.pack(">I", int(colour))[1:] for colour in palette)
    output.write_bytes(b"\x89PNG\r\n\x1a\n"
                       + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0))
                       + chunk(b"PLTE", table)
                       + chunk(b"IDAT", zlib.compress(rows.tobytes(), 9))
                       + chunk(b"IEND", b""))


def layout(run, output):
    """The routed control logic from the flow bench's tt run, metal layers M1 to M6 in colours of
    their own with a legend, and every pin named at the die edge.

    Needs the klayout module, so call it under $PYTHON_EXE; klayout is imported only here.
    """
    gds = pathlib.Path(run) / "spec/flow/tt/flow/results/asap7/control/base/6_final.gds"
    output = pathlib.Path(output)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such file")

    import klayout.db as db
    import klayout.lay as lay

    source = db.Layout()
    try:
        source.read(str(gds))
    except RuntimeError as failure:
        raise ValueError(f"{gds}: not a readable GDS ({str(failure).splitlines()[0]})") from None
    if len(source.top_cells()) != 1:
        raise ValueError(f"{gds}: {len(source.top_cells())} top cells")
    top = source.top_cell()
    die = top.dbbox()
    unit = 1 / source.dbu

    def point(x, y):
        return db.Point(round(x * unit), round(y * unit))

    # flat copies of the metals and the drawing's own layers for lines, texts and the legend
    picture = db.Layout()
    picture.dbu = source.dbu
    cell = picture.create_cell(top.name)
    for _, number, _ in METALS:
        cell.shapes(picture.layer(number, 0)).insert(
            db.Region(top.begin_shapes_rec(source.layer(number, 0))))
    ink, lines = picture.layer(1000, 0), picture.layer(1001, 0)
    cell.shapes(lines).insert(db.Path([point(die.left, die.bottom), point(die.right, die.bottom),
                                       point(die.right, die.top), point(die.left, die.top),
                                       point(die.left, die.bottom)], 0))

    def label(text, x, y, rotation=db.Trans.R0, align=db.Text.HAlignLeft):
        shape = db.Text(text, db.Trans(rotation, point(x, y).x, point(x, y).y),
                        round(LABEL_HEIGHT * unit), -1)
        shape.halign, shape.valign = align, db.Text.VAlignCenter
        cell.shapes(ink).insert(shape)

    # pins by the edge they sit on, each label spread along its edge with a leader line
    pins = []
    for _, number, _ in METALS:
        for shape in top.shapes(source.layer(number, PIN_TEXTS)).each():
            if shape.is_text():
                pins.append((shape.text_string, shape.text_dpos.x, shape.text_dpos.y))
    if not pins:
        raise ValueError(f"{gds}: no pin labels on the metal layers")
    sides = {"left": [], "right": [], "bottom": [], "top": [], "inside": []}
    for name, x, y in pins:
        distances = {"left": x - die.left, "right": die.right - x, "bottom": y - die.bottom,
                     "top": die.top - y}
        side = min(distances, key=distances.get)
        sides[side if distances[side] < 0.5 else "inside"].append((name, x, y))
    gap = 1.6 * LABEL_HEIGHT
    for side in ("left", "right", "bottom", "top"):
        across = side in ("left", "right")
        entries = sorted(sides[side], key=lambda entry: entry[2] if across else entry[1])
        along = [entry[2] if across else entry[1] for entry in entries]
        low, high = (die.bottom, die.top) if across else (die.left, die.right)
        sign = -1 if side in ("left", "bottom") else 1
        for (name, x, y), place in zip(entries, _spread(along, gap, low, high)):
            if across:
                edge = die.left if side == "left" else die.right
                end = edge + sign * LABEL_REACH
                path = [point(x, y), point(edge + sign * 0.3, y), point(end, place)]
                label(name, end + sign * 0.15, place,
                      align=db.Text.HAlignRight if sign < 0 else db.Text.HAlignLeft)
            else:
                edge = die.bottom if side == "bottom" else die.top
                end = edge + sign * LABEL_REACH
                path = [point(x, y), point(x, edge + sign * 0.3), point(place, end)]
                label(name, place, end + sign * 0.15, rotation=db.Trans.R90,
                      align=db.Text.HAlignRight if sign < 0 else db.Text.HAlignLeft)
            cell.shapes(lines).insert(db.Path(path, 0))
    for name, x, y in sides["inside"]:
        label(name, x, y)

    # legend below the bottom labels
    row = die.bottom - LABEL_ROOM - 0.8
    step = die.width() / len(METALS)
    for index, (name, number, _) in enumerate(METALS):
        x = die.left + index * step
        cell.shapes(picture.layer(number, 0)).insert(
            db.Box(point(x, row - 0.4), point(x + 1.2, row + 0.4)))
        label(name + (", VDD and VSS straps" if number == METALS[-1][1] else ""), x + 1.6, row)

    room = LABEL_ROOM + LABEL_REACH
    label(f"Routed control logic, {die.width():.1f} by {die.height():.1f} um, "
          f"{gds.name} of the flow bench at tt", die.left - room + 0.3, die.top + room - 0.5)

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(picture)
    view.select_cell(view.cellview(index).layout().cell(top.name).cell_index(), index)
    # the list's first entry is drawn on top, so the metals go in from M6 down
    for name, number, colour in (("ink", 1000, 0x000000), ("lines", 1001, 0x303030),
                                 *reversed(METALS)):
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/0@1"
        properties.name = name
        properties.fill_color = properties.frame_color = colour
        # M1 is mostly inside the cells, so it is drawn hollow, and the power straps hatched,
        # to keep the routing visible
        properties.dither_pattern = {METALS[0][1]: 1, METALS[-1][1]: 5}.get(number, 0)
        properties.width = 1
        view.insert_layer(view.end_layers(), properties)
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("grid-show-ruler", "false"), ("text-visible", "true"),
                       ("apply-text-trans", "true"), ("text-color", "#000000"),
                       ("default-text-size", str(LABEL_HEIGHT)), ("text-font", "2")):
        view.set_config(key, value)
    view.max_hier()
    box = db.DBox(die.left - room, row - 1.0, die.right + room, die.top + room)
    view.zoom_box(box)
    height = round(LAYOUT_PIXELS * box.height() / box.width())
    output.parent.mkdir(parents=True, exist_ok=True)
    _indexed_png(view.get_pixels_with_options(LAYOUT_PIXELS, height, 1, 1, 0.0, box), output)
