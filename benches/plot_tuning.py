"""Tuning curves from the oscillator bench's table: frequency against band code at the window ends."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def read(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split()
        if words[:1] == ["code"]:
            rows.append((int(words[1]), [float(value) for value in words[2:]]))
    if len(rows) < 2:
        raise SystemExit(f"{path}: {len(rows)} codes")
    return rows


def main(table, output, label):
    rows = read(table)
    codes = [code for code, _ in rows]
    figure, axes = pyplot.subplots(figsize=(6, 3.8), dpi=100)
    for index, name in enumerate(("vctrl 0.20 V", "vctrl 0.45 V")):
        axes.plot(codes, [values[index] for _, values in rows], marker=".", label=name)
    axes.axhspan(2.8, 4.8, color="0.92", label="2.8 to 4.8 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(label)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tuning.py TABLE OUTPUT TITLE")
    main(*sys.argv[1:])
