# =============================================================================
# Makefile      Lazref build, tests and sign-off
# =============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lazref.toml

.PHONY: all typical test signoff pending mismatch mismatch-shares clean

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

# box TC at tt over 200 mismatch samples, with the spread of the mid-code
# reading; signoff's own verdict on the samples is not the point here, so
# its exit status is ignored and the summary counts every failed sample
mismatch:
	-$(SIGNOFF) sim $(CONFIG) tc --corner tt --samples 200 -j 3 --out build/signoff/mismatch
	$(PYTHON) -m lazref.spread build/signoff/mismatch --samples 200 \
		--write build/signoff/mismatch/summary.txt

# the same over 20 samples, with the kit mismatch on for one device group
# at a time
mismatch-shares:
	$(PYTHON) -m lazref.shares --out build/signoff/shares --samples 20 -j 3

clean:
	rm -rf build
