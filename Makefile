# =============================================================================
# Makefile      Lazref build, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lazref.toml
CORE    := signoff/lazref_core.toml
CONFIGS := $(CORE) $(CONFIG) signoff/lazref_schematic.toml
EXTRACTED := build/extracted/lazref_core

.PHONY: all models older-card typical layout extract plot plots sweeps test signoff crossings startup-grid startup-dip-grid trim startup-mismatch mismatch mismatch-shares bow pending clean

all: test

# the kit's resistor models with the poly body's temperature coefficient put
# back into its equation (ngspice drops tc1 and tc2 of a resistor whose value
# depends on its own voltage); every bench loads this copy in place of the
# kit's file
models:
	$(PYTHON) -m lazref.kit_models --out build/models

# trimmed V_REF over temperature at tt with the poly coefficient of the kit's
# older body model (tc1 without its sheet term), for the datasheet
older-card: models extract
	$(PYTHON) -m lazref.kit_models --older-card --out build/models_older_card
	LAZREF_MODELS_DIR=build/models_older_card $(SIGNOFF) sim $(CONFIG) tc --corner tt \
		--samples 0 --out build/older_card

# whole circuit at the typical corner, printing V_REF and the supply current
typical: models extract
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# drawn core and its divider wiring report
layout:
	$(PYTHON) layout/lazref_core.py build/gds/lazref_core.gds

# Magic's extraction of the core, then its parallel fingers merged into the
# netlist that every configuration simulates
extract: models layout
	$(SIGNOFF) extract $(CORE) lazref_core -D extracted=
	$(PYTHON) layout/merge_fingers.py $(EXTRACTED).spice $(EXTRACTED).merged.spice

# picture of the drawn core for the documents
plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/lazref_core.gds doc/lazref_core_layout.png

# datasheet plots of the whole circuit, from signoff sim runs on the extracted
# core into build/plots; the PNGs under doc/ are committed
PLOT_JOBS ?= 2
plots: extract
	$(PYTHON) -m lazref.plots --out build/plots -j $(PLOT_JOBS)

# model V_REF of every trim code over temperature at each corner, from the
# parameters that the model bench fits; the CSV and PNG under doc/ are
# committed
sweeps: extract
	$(PYTHON) -m lazref.model_sweeps --out build/model_sweeps -j 3

# measurement, trim and layout wiring tests, then every configuration whole
# every configuration whole, with the wall time of each
define run_configs
	@status=0; for config in $(CONFIGS); do \
		started=$$(date +%s); \
		$(SIGNOFF) run $$config || status=1; \
		echo "== $$config took $$(( $$(date +%s) - started )) s"; \
	done; exit $$status
endef

test: models extract
	$(PYTHON) -m pytest -q tests -p no:cacheprovider
	$(run_configs)

signoff: models extract
	$(run_configs)

# short benches at the crossings of process, supply, temperature and
# passives, outside CI
crossings: extract
	$(SIGNOFF) sim sweeps/crossings.toml function stability startup \
		--out build/signoff/crossings

# start-up at every crossing of process, supply and passives, each at -40,
# 27 and 125 C, outside CI; the sim may fail, and the summary still lists
# every point with the worst overshoot and settling time
startup-grid: extract
	-$(SIGNOFF) sim sweeps/startup_grid.toml startup -j 2 --out build/startup_grid
	$(PYTHON) -m lazref.sweep --grid build/startup_grid/spec/values.csv \
		sweeps/startup_grid.toml build/startup_grid

# supply dips to 0 to 1.5 V in 0.1 V steps at the same 60 points, outside CI
# (about 12 core-hours); the sim fails wherever a level does not settle, so
# its exit status is ignored and the summary lists every point and level. The
# summary fails only when a point's log is missing or can't be read.
DIP_JOBS ?= 2
startup-dip-grid: extract
	git describe --always --dirty > build/startup_dip_grid.commit
	-$(SIGNOFF) sim sweeps/startup_dip_grid.toml startup_dip -j $(DIP_JOBS) --out build/startup_dip_grid
	$(PYTHON) -m lazref.dip_grid sweeps/startup_dip_grid.toml build/startup_dip_grid \
		--commit "$$(cat build/startup_dip_grid.commit)"

# production trim of one die at 27 C: V_REF read at code 16, the code from
# the trim RTL in Icarus, the code moved onto the running die's pins, and
# V_REF read again after the 10 ms wait. CORNER is tt, slow or fast.
# SAMPLE=0 is the die without mismatch. SAMPLE=k is mismatch sample k of
# signoff's fixed draw (seed k), the same die as sample k of the project's
# mismatch rows. signoff runs no single sample (--samples takes 0, or 2 and
# more), so samples 1 to k, at least two, are simulated and die k alone is
# judged. Exits non-zero when the trim logic raises fail, when V_REF after
# the wait lies outside 600 mV +-0.3%, or when the die's log can't be read.
CORNER   ?= tt
SAMPLE   ?= 0
TRIM_OUT := build/trim/$(CORNER)_sample_$(SAMPLE)

trim: extract
	-$(SIGNOFF) sim sweeps/trim.toml \
		$(if $(filter 0,$(SAMPLE)),trim --samples 0 -j 1,trim_mismatch \
		--samples $(if $(filter 1,$(SAMPLE)),2,$(SAMPLE)) -j 2) \
		--corner $(CORNER) --out $(TRIM_OUT)
	$(PYTHON) -m lazref.production $(TRIM_OUT) --sample $(SAMPLE)

pending:
	@cat signoff/pending

# start-up at -40 C on 20 mismatch samples, A0 offset in both signs; the sim
# may fail, and the record below still lists every sample and failure
startup-mismatch: extract
	-$(SIGNOFF) sim sweeps/startup_mismatch.toml startup_a0_off startup_a0_on \
		--corner tt -j 2 --out build/startup_mismatch/signoff
	$(PYTHON) -m lazref.sweep build/startup_mismatch/signoff/spec/values.csv \
		sweeps/startup_mismatch.toml build/startup_mismatch

# box TC at tt over 200 mismatch samples, with the spread of the mid-code
# reading; signoff's own verdict on the samples is not the point here, so
# its exit status is ignored and the summary counts every failed sample
MISMATCH_JOBS ?= 3
mismatch: extract
	git describe --always --dirty > build/mismatch.commit
	-$(SIGNOFF) sim $(CONFIG) tc --corner tt --samples 200 -j $(MISMATCH_JOBS) --out build/signoff/mismatch
	$(PYTHON) -m lazref.spread build/signoff/mismatch --samples 200 \
		--write build/signoff/mismatch/summary.txt
	echo "run on commit $$(cat build/mismatch.commit)" >> build/signoff/mismatch/summary.txt

# the same over 20 samples on the schematic core, with the kit mismatch on
# for one device group at a time
mismatch-shares: extract
	$(PYTHON) -m lazref.shares --out build/signoff/shares --samples 20 -j $(MISMATCH_JOBS)

# trimmed V_REF over temperature at tt on the schematic core, and the same
# at mid-code with R3 to R5 taken out; each log gives bow_uv, the peak to
# peak about the best straight line
bow: models
	$(SIGNOFF) sim sweeps/bow.toml bow_with_nlc bow_without_nlc --corner tt \
		--schematic -j 2 --out build/bow

clean:
	rm -rf build
