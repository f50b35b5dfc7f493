# =============================================================================
# Makefile      Lazref build, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lazref.toml
CORE    := signoff/lazref_core.toml

.PHONY: all typical layout plot test signoff pending clean

all: test

# whole circuit at the typical corner, printing V_REF and the supply current
typical:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# drawn core and its divider wiring report
layout:
	$(PYTHON) layout/lazref_core.py build/gds/lazref_core.gds

# picture of the drawn core for the documents
plot: layout
	$(PYTHON) layout/plot_layout.py build/gds/lazref_core.gds doc/lazref_core_layout.png

# measurement, trim and layout wiring tests, then the whole sign-off run
test: layout
	$(PYTHON) -m pytest -q tests -p no:cacheprovider
	$(SIGNOFF) run $(CONFIG)

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
