CONFIG := signoff/tyrinjectclock.toml
CORNER ?= tt
JOBS ?= 2
RUN ?= build/signoff/tyrinjectclock
SIM := signoff sim $(CONFIG)
PYTHON_EXE ?= python3
TOOLS := ngspice signoff iverilog vvp
PACKAGES := numpy scipy control cocotb pytest matplotlib

.PHONY: test setup signoff loop loop-ci model noise logic wireload osc inj pfd pump divider pulse \
	buffer duty junction crossings flow layout-plot record datasheet tuning

test:
	python3 -m pytest -q tests

# the packages that CI installs, and the tools it needs on PATH
setup:
	@missing=0; for tool in $(TOOLS); do \
	  command -v $$tool >/dev/null || { echo "setup: $$tool is not on PATH" >&2; missing=1; }; \
	done; exit $$missing
	@python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore $(PACKAGES)

signoff:
	signoff run $(CONFIG)

# the whole transistor loop from the filter preset that the model predicts, and its step run,
# into build/loop/ unless OUT names a folder; RATIO, FREF (MHz), DUTY (%), EDGE (ps) and CYCLES
# set the reference and the lock run, and the settings are checked before setup
LOOP_SETTINGS = --corner '$(CORNER)' --ratio '$(RATIO)' --fref '$(FREF)' --duty '$(DUTY)' \
	--edge '$(EDGE)' --cycles '$(CYCLES)' --out '$(OUT)'

loop:
	@python3 benches/loop_job.py --check $(LOOP_SETTINGS)
	@$(MAKE) --no-print-directory setup
	@python3 benches/loop_job.py $(LOOP_SETTINGS)

loop-ci:
	$(SIM) loop --corner $(CORNER)

osc inj pfd pump divider pulse buffer duty junction:
	$(SIM) $@ --corner $(CORNER)

# the sampled model from cold start at tt with the control logic and its 20 ps step response,
# at N = 16 and 12 unless MODE names one, into build/model
model:
	python3 benches/model_plot.py $(if $(MODE),--mode $(MODE))

# random-jitter estimate by source at every corner, into build/noise
noise:
	python3 benches/noise_corners.py --jobs $(JOBS)

# free-running frequency at every code and both window ends, every corner at 27 C, into
# build/tuning with its record
tuning:
	$(SIM) tuning --corner tt,ss,ff --at temp=27 -j 3 --out build/signoff/tuning
	python3 benches/tuning_sweep.py record build/signoff/tuning build/tuning

logic:
	$(SIM) logic --corner tt

# the control logic through the kit's stock OpenROAD flow into build/flow, and the layout plot of
# the flow bench in a run folder
flow:
	bash flow/run.sh build/flow

# the routed logic's layout plot from the flow of the sign-off run in RUN
layout-plot:
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || { echo "layout-plot: $(PYTHON_EXE) has no klayout module; set PYTHON_EXE to a python3 that has it" >&2; exit 1; }
	@mkdir -p build/layout-plot
	$(PYTHON_EXE) flow/plot_layout.py $(RUN) build/layout-plot/layout_control.png

# each block's shortest bench once at the corner crossings, outside CI, into build/crossings
crossings:
	python3 benches/crossings.py --jobs $(JOBS)

# osc, duty, inj and loop at every corner, at the own wire load and at twice it, into
# build/wireload
wireload:
	python3 benches/wireload.py --jobs $(JOBS)

# doc/datasheet.md, its plots and the README's results from the sign-off run in RUN and records/
datasheet:
	python3 -m tyrinjectclock.datasheet --run $(RUN)

# a long target's record into records/, where the datasheet reads it
record:
	@test -n "$(TARGET)" || { echo "record: name the target, as in make record TARGET=noise" >&2; exit 1; }
	@test -f build/$(TARGET)/record.md || { echo "record: build/$(TARGET)/record.md is missing; run make $(TARGET) first" >&2; exit 1; }
	rm -rf records/$(TARGET)
	mkdir -p records/$(TARGET)
	cp build/$(TARGET)/record.md $(wildcard build/$(TARGET)/*.csv) records/$(TARGET)/
