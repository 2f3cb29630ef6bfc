SHELL := /bin/bash
CORNER ?= tt
MODE ?= inject
OPTIONS ?=
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup logic loop loop-behavioural model pulse ring quad pump startup calibration calibration-lock test pytest signoff isf jitter results layout datasheet

all: test

# PYTHON PACKAGES, installed once
SETUP := build/.requirements
setup: $(SETUP)
$(SETUP): requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# TRANSISTOR LOOP
# OPTIONS reach the bench's command line, for example OPTIONS="--vi-offset 0.01 --trim-offset 1"
loop: $(SETUP)
ifeq ($(MODE),inject)
	signoff sim signoff/siclo.toml loop --corner $(CORNER) -D loop_options="$(OPTIONS)"
else ifeq ($(MODE),fallback)
	signoff sim signoff/siclo.toml fallback --corner $(CORNER) -D fallback_options="$(OPTIONS)"
else
	@echo "make loop MODE=$(MODE): MODE is inject or fallback" >&2
	@exit 1
endif

# The same bench with every block behavioural, or BLOCKS=ring,vtoi for a few
BLOCKS ?= all
loop-behavioural: $(SETUP)
	signoff sim signoff/siclo.toml loop --corner $(CORNER) -D loop_options="--behavioural $(BLOCKS) $(OPTIONS)"

ring: $(SETUP)
	signoff sim signoff/siclo.toml ring --corner $(CORNER)

quad: $(SETUP)
	signoff sim signoff/siclo.toml quad --corner $(CORNER)

pump: $(SETUP)
	signoff sim signoff/siclo.toml pump --corner $(CORNER)

logic: $(SETUP)
	signoff sim signoff/siclo.toml logic --corner tt

pulse: $(SETUP)
	signoff sim signoff/siclo.toml pulse --corner $(CORNER) -D pulse_options="$(OPTIONS)"

model: $(SETUP)
	signoff sim signoff/siclo.toml model --corner $(CORNER)

# START-UP
# Bias, V-to-I and ring from the supply ramp to band search's end, for example OPTIONS="--band 3"
startup: $(SETUP)
	signoff sim benches/startup.toml startup --corner $(CORNER) -D startup_options="$(OPTIONS)"

# TIMING CALIBRATION
# One step from fallback lock on the whole core, SIDE=low or high of the aligning code, and the
# same step carried on into injected lock, which takes longer than CI allows
SIDE ?= low
calibration: $(SETUP)
	signoff sim signoff/siclo.toml calibration_$(SIDE) --corner $(CORNER)

calibration-lock: $(SETUP)
	signoff sim benches/calibration.toml calibration_lock --corner $(CORNER) -D calibration_side=$(SIDE)

# CI
test: pytest signoff

pytest: $(SETUP)
	$(PYTHON) -m pytest -q tests

# Each configuration's output is shown as it runs and kept in build/signoff-NAME.log
signoff: $(SETUP)
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  log=build/signoff-$$(basename $$config .toml).log; \
	  echo "signoff run $$config"; \
	  signoff run $$config 2>&1 | tee $$log; code=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in *"SIGNOFF PASS"*|*"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

# PHASE NOISE ESTIMATES
# Results stay in build/signoff/phase_noise.sim.isf and build/signoff/jitter-CORNER, where the jitter
# table by source is the run's command.log. The bench draws its plot in its own run folder, and make
# jitter then copies that run's plot to doc/phase_noise.png
isf: $(SETUP)
	signoff sim benches/phase_noise.toml isf --corner $(CORNER)

jitter: $(SETUP)
	signoff sim benches/phase_noise.toml jitter --corner $(CORNER) -D jitter_mode=$(MODE) --out build/signoff/jitter-$(CORNER)
	cp build/signoff/jitter-$(CORNER)/spec/jitter/$(CORNER)/phase_noise.png doc/phase_noise.png

# README RESULTS
# RUN is a whole run of signoff/siclo.toml, and COMMIT the commit it ran on, which the script checks.
RUN ?= build/signoff/siclo
COMMIT ?= HEAD
results:
	$(PYTHON) doc/results.py $(RUN) --commit $(COMMIT)

# NOT BUILT YET
layout datasheet:
	@echo "make $@ is not built yet; it stands on signoff/pending" >&2
	@exit 1
