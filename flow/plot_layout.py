"""The layout plot of the routed control logic from a sign-off or signoff sim run folder, drawn
by tyrinjectclock.plots.layout. Run with $PYTHON_EXE, which has the klayout module:
    $PYTHON_EXE flow/plot_layout.py RUN_FOLDER PNG
"""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from tyrinjectclock import plots  # noqa: E402

if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py RUN_FOLDER PNG")
    try:
        plots.layout(pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]))
    except (FileNotFoundError, ValueError) as failure:
        raise SystemExit(f"plot_layout: {failure}")
    print(f"plot_layout: {sys.argv[2]}")
