CORNER ?= tt
MODE ?= inject
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all logic loop loop-behavioural model pulse ring quad pump test pytest signoff isf jitter layout datasheet

all: test

# TRANSISTOR LOOP
loop:
ifeq ($(MODE),inject)
	signoff sim signoff/siclo.toml loop --corner $(CORNER)
else ifeq ($(MODE),fallback)
	signoff sim signoff/siclo.toml fallback --corner $(CORNER)
else
	@echo "make loop MODE=$(MODE): MODE is inject or fallback" >&2
	@exit 1
endif

# The same bench with every block behavioural, or BLOCKS=ring,vtoi for a few
BLOCKS ?= all
loop-behavioural:
	LOOP_BEHAVIOURAL=$(BLOCKS) signoff sim signoff/siclo.toml loop --corner $(CORNER)

ring:
	signoff sim signoff/siclo.toml ring --corner $(CORNER)

quad:
	signoff sim signoff/siclo.toml quad --corner $(CORNER)

pump:
	signoff sim signoff/siclo.toml pump --corner $(CORNER)

logic:
	signoff sim signoff/siclo.toml logic --corner tt

pulse:
	signoff sim signoff/siclo.toml pulse --corner $(CORNER)

model:
	signoff sim signoff/siclo.toml model --corner $(CORNER)

# CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in *"SIGNOFF PASS"*|*"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; exit $$status

# PHASE NOISE ESTIMATES
isf:
	$(PYTHON) benches/isf.py --corner $(CORNER) --out build/isf/$(CORNER)

jitter:
	$(PYTHON) benches/jitter.py --corner $(CORNER) --mode $(MODE) --out build/jitter/$(CORNER) --plot doc/phase_noise.png

# NOT BUILT YET
layout datasheet:
	@echo "make $@ is not built yet; it stands on signoff/pending" >&2
	@exit 1
