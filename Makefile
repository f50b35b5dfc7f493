# =============================================================================
# Makefile      Lazref build, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lazref.toml
CORE    := signoff/lazref_core.toml
CONFIGS := $(CORE) $(CONFIG) signoff/lazref_schematic.toml
EXTRACTED := build/extracted/lazref_core

.PHONY: all typical layout extract plot plots test signoff crossings startup-mismatch mismatch mismatch-shares pending clean

all: test

# whole circuit at the typical corner, printing V_REF and the supply current
typical:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# drawn core and its divider wiring report
layout:
	$(PYTHON) layout/lazref_core.py build/gds/lazref_core.gds

# Magic's extraction of the core, then its parallel fingers merged into the
# netlist that every configuration simulates
extract: layout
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

# measurement, trim and layout wiring tests, then every configuration whole
test: extract
	$(PYTHON) -m pytest -q tests -p no:cacheprovider
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

signoff: extract
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

# short benches at the crossings of process, supply, temperature and
# passives, outside CI
crossings: extract
	$(SIGNOFF) sim sweeps/crossings.toml function stability startup \
		--out build/signoff/crossings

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
mismatch: extract
	-$(SIGNOFF) sim $(CONFIG) tc --corner tt --samples 200 -j 3 --out build/signoff/mismatch
	$(PYTHON) -m lazref.spread build/signoff/mismatch --samples 200 \
		--write build/signoff/mismatch/summary.txt

# the same over 20 samples, with the kit mismatch on for one device group
# at a time
mismatch-shares: extract
	$(PYTHON) -m lazref.shares --out build/signoff/shares --samples 20 -j 3

clean:
	rm -rf build
