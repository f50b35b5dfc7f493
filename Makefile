# =============================================================================
# Makefile      Lazref build, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lazref.toml

.PHONY: all typical test signoff pending startup-mismatch clean

all: test

# whole circuit at the typical corner, printing V_REF and the supply current
typical:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# measurement and trim tests, then the whole sign-off run
test:
	$(PYTHON) -m pytest -q tests -p no:cacheprovider
	$(SIGNOFF) run $(CONFIG)

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# start-up at -40 C on 20 mismatch samples, A0 offset in both signs; the sim
# may fail, and the record below still lists every sample and failure
startup-mismatch:
	-$(SIGNOFF) sim sweeps/startup_mismatch.toml startup_a0_off startup_a0_on \
		--corner tt -j 2 --out build/startup_mismatch/signoff
	$(PYTHON) -m lazref.sweep build/startup_mismatch/signoff/spec/values.csv \
		sweeps/startup_mismatch.toml build/startup_mismatch

clean:
	rm -rf build
