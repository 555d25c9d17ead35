CONFIG := signoff/tyrinjectclock.toml
CORNER ?= tt
JOBS ?= 2
SIM := signoff sim $(CONFIG)

.PHONY: test signoff loop loop-ci model noise logic wireload osc inj pfd pump divider pulse buffer duty junction crossings flow layout-plot tuning

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the whole transistor loop from the filter preset that the model predicts, and its step run;
# a run away from N = 16 at 250 MHz with the 50% reference gets its own folder for its corner
# unless OUT names one; DUTY (%), EDGE (ps) and CYCLES set the reference and the lock run's
# length
LOOP_OUT = $(or $(OUT),$(if $(RATIO)$(FREF)$(DUTY)$(EDGE),build/signoff/loop_n$(or $(RATIO),16)_$(or $(FREF),250)$(if $(DUTY),_d$(DUTY))$(if $(EDGE),_e$(EDGE))_$(CORNER)))

loop:
	$(if $(CYCLES),LOOP_CYCLES=$(CYCLES)) LOOP_RATIO=$(or $(RATIO),16) LOOP_FREF=$(or $(FREF),250) \
	$(if $(DUTY),LOOP_DUTY=$(DUTY)) $(if $(EDGE),LOOP_EDGE=$(EDGE)) \
	$(SIM) loop --corner $(CORNER) $(if $(LOOP_OUT),--out $(LOOP_OUT))

loop-ci:
	$(SIM) loop --corner $(CORNER)

osc inj pfd pump divider pulse buffer duty junction:
	$(SIM) $@ --corner $(CORNER)

# the sampled model from cold start at tt with the control logic, and its 20 ps step response
model:
	python3 benches/model_plot.py --mode $(or $(MODE),16)

# random-jitter estimate at every corner; the tt plot goes to the docs
noise:
	$(SIM) noise --corner ss
	$(SIM) noise --corner ff
	$(SIM) noise --corner tt
	cp build/signoff/tyrinjectclock.sim.noise/spec/noise/tt/phase_noise.png doc/plots/phase_noise_tt.png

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

layout-plot:
	$(PYTHON_EXE) flow/plot_layout.py $(or $(RUN),build/signoff/tyrinjectclock) build/plots/layout_control.png

# each block's shortest bench once at the corner crossings, outside CI; writes doc/crossings.md
crossings:
	python3 benches/crossings.py --jobs $(JOBS)

# osc, duty, inj and loop at every corner, at the own wire load and at twice it, into README.md
wireload:
	python3 benches/wireload.py --jobs $(JOBS)
