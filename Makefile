VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) benches/run.py

.PHONY: all whole model model-records venv tables unit gds extract plot signoff test trim-temperature loss crossings limiter-fast-rise dead-start dead-peak pg-rearm pg-fall-rate plots clean

# Whole harvester at -14 dBm into 1 MOhm, typical: PG, then the model against the settled output
all: whole model

whole: extract
	BUKWELL_CORNER=tt $(RUN) whole

model: extract
	BUKWELL_CORNER=tt $(RUN) model

# Model records from -20 to 0 dBm and trips against code at every corner, and transistor points at tt,
# into build/records
model-records: extract
	@mkdir -p build/records
	@jobs=""; for corner in tt ss_cold ff_hot; do \
	  BUKWELL_CORNER=$$corner $(RUN) model_records > build/records/model_records_$$corner.log 2>&1 & \
	  jobs="$$jobs $$!"; \
	done; \
	BUKWELL_CORNER=tt $(RUN) reference_points > build/records/reference_points_tt.log 2>&1 & jobs="$$jobs $$!"; \
	status=0; for job in $$jobs; do wait $$job || status=1; done; \
	for log in build/records/*.log; do echo "$$log:"; cat $$log; done; \
	exit $$status

venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Trimmed trips of codes 7 and 8 at 0, 27 and 70 C, typical process
trim-temperature: extract
	BUKWELL_CORNER=tt $(RUN) trim_temperature

# Rectifier loss breakdown at the two corners that are short of current
loss: extract
	BUKWELL_CORNER=ss_cold $(RUN) rect_loss_m14
	BUKWELL_CORNER=ff_hot $(RUN) rect_loss_m10

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" $(PYTHON) benches/crossings.py | tee build/crossings.log

# A bench outside CI at every corner, side by side, judged by signoff sim: $(1) configuration, $(2) bench
define corners
@mkdir -p build/$(2)
@jobs=""; for corner in tt ss_cold ff_hot; do \
  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim $(1) $(2) --corner $$corner --out build/$(2)/$$corner \
    > build/$(2)/$$corner.log 2>&1 & jobs="$$jobs $$!"; \
done; \
status=0; for job in $$jobs; do wait $$job || status=1; done; \
for corner in tt ss_cold ff_hot; do echo "$$corner:"; grep -E "^($(2) |row |failure)" build/$(2)/$$corner.log; done; \
exit $$status
endef

# Dead start at -14 dBm into 1 MOhm
dead-start: gds
	$(call corners,benches/dead_start.toml,dead_start)

# Dead tag at 0 dBm until VREF and the clamp have settled
dead-peak: gds
	$(call corners,benches/dead_peak.toml,rect_step_dead)

# Recovery from a harvested sag to 0.85 V
pg-rearm: gds
	$(call corners,benches/pg_rearm.toml,pg_rearm)

# PG delay against the sag rate, for the datasheet
pg-fall-rate: gds
	$(call corners,benches/pg_fall_rate.toml,pg_fall_rate)

# Limiter peak for 200 uA ramped in over 1 us, at every corner
limiter-fast-rise: extract
	@for corner in tt ss_cold ff_hot; do \
	  echo "$$corner:"; BUKWELL_CORNER=$$corner $(RUN) lim_rise || exit 1; \
	done

tables: venv
	PYTHONPATH=model $(PYTHON) -m bukwell.tables --out build/tables

unit: venv
	$(PYTHON) -m pytest -q tests

# Drawn blocks, from the kit's Magic device generators
gds: venv
	$(PYTHON) layout/rect_core.py
	$(PYTHON) layout/bias.py
	$(PYTHON) layout/vref.py
	$(PYTHON) layout/pg_comp.py

# Extracted core for our own runs (make whole, loss, trim-temperature)
extract: gds
	signoff extract signoff/rect_core.toml rect_core

plot: gds
	$(PYTHON) layout/plot.py doc/rect_core_layout.png rect_core
	$(PYTHON) layout/plot.py doc/monitor_layout.png bias vref pg_comp

# Datasheet plots from the records in build/records
plots: venv
	$(PYTHON) doc/plots.py

# The whole harvester's configuration takes most of the run, so it gets all but two cores, and the drawn
# blocks' configurations run one after another on the other two beside it. Its report is printed last.
signoff: gds
	@cores=$$(nproc); side=$$(( cores > 4 ? 2 : 1 )); main=$$(( cores > 1 ? cores - side : 1 )); \
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run -j $$main signoff/bukwell.toml > build/signoff_bukwell.log 2>&1 & \
	whole=$$!; status=0; \
	for config in $(filter-out signoff/bukwell.toml,$(CONFIGS)); do \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run -j $$side $$config || status=1; \
	done; \
	wait $$whole || status=1; cat build/signoff_bukwell.log; exit $$status

# The pending list is printed whatever the result.
test: venv
	@status=0; \
	$(MAKE) --no-print-directory tables || status=1; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	echo "Pending rows (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
