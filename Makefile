PYTHON ?= python3
CONFIG := signoff/mikrobandamp.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := op ac noise sparams ringdown compression function bias_loop
CORNERS := tt slow_hot slow_cold fast_cold

RUNS := $(addprefix run-,$(BENCHES))

.PHONY: run $(RUNS) test pytest signoff pending plots datasheet tank layout layout-png mismatch-families montecarlo tank-extracted \
	noise-contributions band-change stability-records clean

# One bench a target, so make -j runs them side by side, each in its own folder
# build/signoff/mikrobandamp.sim.BENCH with one ngspice thread. A missed row makes
# signoff sim exit non-zero, which is ignored so that every row reaches the table.
# The table fails when a run left no values or a row of its bench has none.
run: $(RUNS)
	$(PYTHON) -m mikrobandamp.results $(BENCHES)

$(RUNS): run-%:
	-OMP_NUM_THREADS=1 signoff sim -j 1 $(CONFIG) $* --corner tt --samples 0

test: pytest signoff pending

plots:
	@for corner in $(CORNERS); do \
		signoff sim $(CONFIG) ac --corner $$corner --samples 0; \
		signoff sim $(CONFIG) noise --corner $$corner; \
		mkdir -p build/plots/$$corner; \
		cp build/signoff/mikrobandamp.sim.ac/spec/ac/$$corner/gain_*.dat \
			build/signoff/mikrobandamp.sim.noise/spec/noise/$$corner/noise_*.dat \
			build/plots/$$corner/ || exit 1; \
	done
	$(PYTHON) -m mikrobandamp.plots build/plots doc/img

# Fills the corner tables of the datasheet from the last `make signoff`.
datasheet:
	$(PYTHON) -m mikrobandamp.datasheet

tank:
	$(PYTHON) -m mikrobandamp.tank_table

# NOISE CONTRIBUTIONS
# The noise bench misses its rows today and then exits non-zero, so its status is
# ignored. The tool fails when the run folder is missing or the shares do not add up.
# At slow_hot it also fills the datasheet's table.
CORNER ?= slow_hot
NOISE_RUN := build/signoff/mikrobandamp.sim.noise/spec/noise/$(CORNER)

noise-contributions: layout
	rm -rf $(NOISE_RUN)
	-OMP_NUM_THREADS=1 signoff sim -j 1 $(CONFIG) noise --corner $(CORNER) --samples 0
	$(PYTHON) -m mikrobandamp.contributions $(NOISE_RUN) build/noise-contributions/$(CORNER) \
		$(if $(filter slow_hot,$(CORNER)),--datasheet doc/datasheet.md)

# Tank capacitance of the extracted core in both bands, and the switched MIM
# area that gives each tank a 1/0.8^2 step, from one ac run folder.
TANK_CORNER ?= slow_hot
tank-extracted: layout
	-OMP_NUM_THREADS=1 signoff sim -j 1 $(CONFIG) ac --corner $(TANK_CORNER) --samples 0
	$(PYTHON) -m mikrobandamp.tank_extracted build/signoff/mikrobandamp.sim.ac/spec/ac/$(TANK_CORNER) --step

# A missed mismatch row makes signoff sim exit non-zero, so its status is
# ignored here. The script fails when a run folder or a figure is missing.
mismatch-families:
	-signoff sim $(CONFIG) ac --corner tt
	$(PYTHON) benches/mismatch_families.py --split families hbt

# MODEL MONTE CARLO
# The model rows have no samples of their own, so --samples runs the model bench
# on that many mismatch draws. A missed row makes signoff sim exit non-zero, so
# its status is ignored here. The script writes the record, failures too, and
# fails when a run folder or a figure is missing.
MC_SAMPLES := 40
MC_JOBS ?= 2
MODEL_MC = signoff sim $(CONFIG) model --corner tt --samples $(MC_SAMPLES) -j $(MC_JOBS)
AC_MC = signoff sim $(CONFIG) ac --corner tt -j $(MC_JOBS)
COMPRESSION_TT = signoff sim $(CONFIG) compression --corner tt --samples 0

montecarlo: layout
	-$(MODEL_MC)
	-$(AC_MC)
	-$(COMPRESSION_TT)
	$(PYTHON) benches/model.py montecarlo --samples $(MC_SAMPLES) \
		--record doc/records/model-montecarlo.md --image doc/img/model_phase_spread.png \
		--ran "$(MODEL_MC)" --ran "$(AC_MC)" --ran "$(COMPRESSION_TT)"

# RECORDS OUTSIDE CI
# The band change runs 10 ns each way at slow_hot and fast_cold. The stability
# record prints mu and mu' of each mode over the whole 200 GHz sweep, then runs
# the common-mode benches again with the coil halves coupled at 0.5. A missed
# row makes signoff sim exit non-zero, so its status is ignored here, and the
# record reader fails when a run folder or a figure is missing.
RECORD_CORNERS := slow_hot fast_cold

band-change: layout
	@for corner in $(RECORD_CORNERS); do \
		OMP_NUM_THREADS=1 signoff sim -j 1 benches/records.toml band_change --corner $$corner --samples 0 || exit 1; \
	done

stability-records: layout
	@for corner in $(CORNERS); do \
		for coupling in 0.0 0.5; do \
			for bench in sparams ringdown; do \
				OMP_NUM_THREADS=1 signoff sim -j 1 $(CONFIG) $$bench --corner $$corner --samples 0 \
					--at coil_half_k=$$coupling; \
			done; \
			$(PYTHON) -m mikrobandamp.stability --record \
				--dir build/signoff/mikrobandamp.sim.sparams/spec/sparams/$${corner}_coil_half_k_$$coupling \
				> build/stability_$${corner}_$$coupling.txt || exit 1; \
			echo "$$corner coil_half_k=$$coupling:" $$(cat build/stability_$${corner}_$$coupling.txt); \
		done; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

# PYTHON_EXE is the Python that carries the klayout module.
KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

layout: build/gds/mba_core.gds

build/gds/mba_core.gds: layout/mba_core.py $(wildcard cells/*.sp)
	$(KLAYOUT_PYTHON) layout/mba_core.py $@

layout-png: build/gds/mba_core.gds
	$(KLAYOUT_PYTHON) layout/png.py $< doc/img/mba_core_layout.png

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
