CONFIG := signoff/tyrinjectclock.toml
CORNER ?= tt
SIM := signoff sim $(CONFIG)

.PHONY: test signoff loop loop-ci osc inj pfd pump divider pulse buffer duty junction

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the whole transistor loop from the preset start until it has settled
loop:
	LOOP_CYCLES=$(or $(CYCLES),60) $(SIM) loop --corner $(CORNER)

loop-ci:
	$(SIM) loop --corner $(CORNER)

osc inj pfd pump divider pulse buffer duty junction:
	$(SIM) $@ --corner $(CORNER)
