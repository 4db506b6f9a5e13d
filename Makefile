PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all whole tables unit signoff test trim-temperature limiter-fast-rise clean

# Whole harvester at -14 dBm, typical
all: whole

whole:
	BUKWELL_CORNER=tt $(PYTHON) benches/run.py whole

# Trimmed trips of codes 7 and 8 at 0, 27 and 70 C, typical process
trim-temperature:
	BUKWELL_CORNER=tt $(PYTHON) benches/run.py trim_temperature

# Limiter peak for 200 uA ramped in over 1 us, at every corner
limiter-fast-rise:
	@for corner in tt ss_cold ff_hot; do \
	  echo "$$corner:"; BUKWELL_CORNER=$$corner $(PYTHON) benches/run.py lim_rise || exit 1; \
	done

tables:
	PYTHONPATH=model $(PYTHON) -m bukwell.tables --out build/tables

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: tables unit signoff
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
