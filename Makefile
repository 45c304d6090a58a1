# shrill-pulser build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff lock pulse bench clean

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

lock:
	$(SIGNOFF) lock

# every configuration, whole; the last line of each run is its verdict
signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pulse:
	$(SIGNOFF) sim signoff/pulser.toml pulse --corner $(CORNER)

# make bench BENCH=stress CORNER=ss_hot
bench:
	$(SIGNOFF) sim signoff/pulser.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
