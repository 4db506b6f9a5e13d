PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all whole tables unit gds plot signoff test trim-temperature clean

# Whole harvester at -14 dBm, typical
all: whole

whole:
	BUKWELL_CORNER=tt $(PYTHON) benches/run.py whole

# Trimmed trips of codes 7 and 8 at 0, 27 and 70 C, typical process
trim-temperature:
	BUKWELL_CORNER=tt $(PYTHON) benches/run.py trim_temperature

tables:
	PYTHONPATH=model $(PYTHON) -m bukwell.tables --out build/tables

unit:
	$(PYTHON) -m pytest -q tests

# Drawn rectifier core, from the kit's Magic device generators
gds:
	$(PYTHON) layout/rect_core.py

plot: gds
	$(PYTHON) layout/plot.py

signoff: gds
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: tables unit signoff
	@echo "Pending rows (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
