# Main job and make targets

`make loop` passed the settings to `signoff sim` unchecked and let its output stand as the result. signoff exits 1 for any missed row, so the run at tt ended in a make error on `first_cycle_correction_diff`, although that row stands in `signoff/pending`. The first line of that output was signoff's own list of the bench's figures, which it cuts off after a fixed length and prints without units. A bad setting such as `RATIO=13` stopped the bench at each of its runs, so signoff printed the error once for each row of the bench and left a folder of rows that were not measured. A missing `ngspice` stopped every run with a traceback. `benches/loop_job.py` now checks RATIO, FREF, DUTY, EDGE, CYCLES and CORNER and looks for `signoff` and `ngspice` on PATH before `make setup` (the packages that CI installs and the tools `ngspice`, `signoff`, `iverilog` and `vvp`), and stops with one line for each fault and nothing written. It then runs `signoff sim` into `build/loop/` with signoff's output in a log beside the run folder. `tyrinjectclock/summary.py` prints the verdict, one line for each judged row with its figure, unit, limit, status and corner, the pending reason of every missed row in `signoff/pending` and the paths of the plots. Figures and status come from the run's `spec/values.csv` and `spec/table.md`, units and limits from the configuration. The job exits 1 only where a figure is missing, a table cannot be read or a missed row is not pending. The long targets wrote into `doc/` and `README.md`, so a trial run changed committed files, and the three runs of `make noise` shared signoff's default folder, which each run empties, so only the last corner's estimate was left. `make model`, `noise` (one folder for each corner's run), `crossings` and `wireload` now write `build/<target>/record.md` with its CSV tables, each naming the script, the commit and the source of its figures, and `make record TARGET=<target>` copies them into `records/<target>/`, from which the datasheet is built. `make layout-plot` writes into `build/layout-plot/`, and `PYTHON_EXE` defaults to `python3` and is checked for the klayout module.
