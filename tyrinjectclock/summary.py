"""Verdict of a signoff sim run, read from the spec/table.md and spec/values.csv that it leaves,
with the units and limits of the configuration and the reasons of signoff/pending."""

import csv
import dataclasses
import pathlib
import re
import textwrap
import tomllib

TABLE_HEADS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_HEADS = ["row", "where", "value", "unit", "netlist"]


class SummaryError(Exception):
    """An input of the summary that is missing or cannot be read."""


@dataclasses.dataclass
class Row:
    name: str
    limit: str
    unit: str
    status: str
    stretch: bool
    figures: list
    pending: str = None


def configuration(path, top=True):
    """A configuration with its included files, lists joined and tables merged."""
    path = pathlib.Path(path)
    try:
        text = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise SummaryError(f"cannot read {path}: {failure}") from None
    included = text.pop("include", [])
    root = path.parent.parent
    parts = [configuration(root / name, top=False)
             for name in ([included] if isinstance(included, str) else included)]
    merged = {}
    for part in parts + [text]:
        for key, value in part.items():
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            elif isinstance(value, dict) and isinstance(merged.get(key), dict):
                merged[key] = {**merged[key], **value}
            else:
                merged[key] = value
    if top:
        merged.setdefault("name", path.stem)
    return merged


def pending(path):
    """Names of signoff/pending and their reasons."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as failure:
        raise SummaryError(f"cannot read {path}: {failure.strerror}") from None
    reasons = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = re.split(r"\s{2,}", line.strip(), maxsplit=1)
        if len(parts) != 2:
            raise SummaryError(f"{path} line {number}: no reason after the name")
        reasons[parts[0]] = parts[1]
    return reasons


def table(path):
    """The rows of spec/table.md as dicts keyed by its heads."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SummaryError(f"{path} is missing: signoff sim judged nothing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADS or not re.fullmatch(r"\|(-+\|)+", lines[1]):
        raise SummaryError(f"{path} line 1: not the heads {' | '.join(TABLE_HEADS)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        if not line.strip():
            continue
        found = cells(line)
        if not line.startswith("|") or not line.rstrip().endswith("|") or len(found) != len(TABLE_HEADS):
            raise SummaryError(f"{path} line {number}: not a row of {len(TABLE_HEADS)} cells")
        rows.append(dict(zip(TABLE_HEADS, found), line=number))
    return rows


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def values(path):
    """Figures of spec/values.csv by row name, each a (where, value) pair."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SummaryError(f"{path} is missing: signoff sim judged nothing")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_HEADS:
        raise SummaryError(f"{path} line 1: not the heads {','.join(VALUE_HEADS)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if not line:
            continue
        try:
            name, where, value, _, _ = line
            found.setdefault(name, []).append((where, float(value)))
        except ValueError:
            raise SummaryError(f"{path} line {number}: not a row name, place, number, unit and "
                               "netlist") from None
    return found


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    return ", ".join(parts)


def unit_of(spec):
    """The row's unit, or what its figure is where the configuration gives none."""
    if "unit" in spec:
        return spec["unit"]
    if spec.get("min") == 1 and "max" not in spec:
        return "(0/1 flag)"
    return "(dimensionless)"


def judged(config, table_rows, figures, reasons):
    """The rows of a run, named, with their figures and the pending reason of any miss."""
    by_text = {}
    for spec in config.get("spec", []):
        by_text.setdefault(spec.get("about", spec["name"]), []).append(spec)
    rows = []
    for entry in table_rows:
        specs = by_text.get(entry["Row"], [])
        if len(specs) != 1:
            raise SummaryError(f"spec/table.md line {entry['line']}: row "
                               f"{entry['Row'][:60]!r} is {'not' if not specs else 'not once'} "
                               "in the configuration")
        spec = specs[0]
        status = entry["Status"]
        stretch = status.endswith("(stretch)")
        word = re.sub(r"\s*\(stretch\)$", "", status)
        if word.startswith("met"):
            state = "met"
        elif word.startswith("missed"):
            state = "missed"
        elif word == "not measured":
            state = "not measured"
        else:
            raise SummaryError(f"spec/table.md line {entry['line']}: unknown status {status!r}")
        found = figures.get(spec["name"], [])
        if state != "not measured" and not found:
            raise SummaryError(f"spec/values.csv has no figure of row {spec['name']}, which "
                               f"spec/table.md shows as {state}")
        row = Row(spec["name"], limit_text(spec), unit_of(spec), state, stretch, found)
        if state == "missed":
            row.pending = reasons.get(f"{config['name']}:spec:{spec['name']}")
        rows.append(row)
    return rows


def verdict(rows, status):
    """Exit status and the verdict line of a run whose signoff sim exited with status."""
    unmeasured = [row.name for row in rows if row.status == "not measured"]
    missed = [row.name for row in rows
              if row.status == "missed" and not row.stretch and row.pending is None]
    waived = [row.name for row in rows if row.status == "missed" and row.pending is not None]
    if not rows:
        return 1, "failed: signoff sim judged no row"
    if unmeasured:
        return 1, f"failed: no figure for {', '.join(unmeasured)}"
    if missed:
        return 1, f"failed: {', '.join(missed)} missed and not in signoff/pending"
    if status != 0 and not waived:
        return 1, f"failed: signoff sim exited {status} with every row met"
    if waived:
        which = "which stands" if len(waived) == 1 else "which stand"
        return 0, f"open: every row met but {', '.join(waived)}, {which} in signoff/pending"
    return 0, "every row met"


def number(value):
    return f"{value:g}"


def lines_of(rows, title, status, plots):
    code, word = verdict(rows, status)
    out = [f"{title}: {word}"]
    entries = []
    for row in rows:
        if row.figures:
            figure = ", ".join(f"{number(value)} {row.unit}" for _, value in row.figures)
            where = ", ".join(place for place, _ in row.figures)
        else:
            figure, where = "none", ""
        state = row.status + (" (stretch)" if row.stretch else "")
        entries.append((row.name, figure, row.limit, state, where, row.pending))
    heads = ("row", "figure", "limit", "status", "corner")
    widths = [max(len(entry[index]) for entry in entries + [heads]) for index in range(4)]
    for entry in [heads] + entries:
        line = "  " + "  ".join(f"{entry[index]:<{widths[index]}}" for index in range(4))
        out.append(f"{line}  {entry[4]}".rstrip())
        if len(entry) > 5 and entry[5] is not None:
            out += textwrap.wrap(f"pending: {entry[5]}", width=100, initial_indent="    ",
                                 subsequent_indent="    ")
    if plots:
        out.append("plots:")
        out += [f"  {path}" for path in plots]
    return code, out


def summarise(folder, config_path, pending_path, status, title, plots=()):
    """Exit status and printed lines of the run that signoff sim left in folder."""
    try:
        config = configuration(config_path)
        reasons = pending(pending_path)
        table_rows = table(pathlib.Path(folder) / "spec/table.md")
        figures = values(pathlib.Path(folder) / "spec/values.csv")
        rows = judged(config, table_rows, figures, reasons)
    except SummaryError as failure:
        return 1, [f"{title}: failed: {failure}"]
    return lines_of(rows, title, status, plots)
