# amamode build, benches and sign-off

PYTHON := build/venv/bin/python
CORNER ?= tt
# KEY=VALUE overrides of the corner, for example OVERRIDES="vdd=0.735 temp=0"
OVERRIDES ?=
BENCHES := tx txdly deskew ref refloop decoder slicer topology c2c drift offset

.PHONY: all venv lane blocks $(BENCHES) channel plots test pytest signoff clean

all: test

# python environment
venv: $(PYTHON)

$(PYTHON): requirements.txt
	/usr/bin/python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

# the whole transistor lane at one corner
lane: venv
	tclsh benches/lane.tcl $(CORNER) $(OVERRIDES)

# block benches at one corner
blocks: $(BENCHES)

$(BENCHES): venv
	tclsh benches/$@.tcl $(CORNER) $(OVERRIDES)

# generated channel ladder and plots
channel: venv
	$(PYTHON) -m model.ladder

plots: venv
	$(PYTHON) -m model.plots channel
	$(PYTHON) -m model.plots model_eyes

# tests, then sign-off of every configuration
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done
	@echo "pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build/runs build/signoff
