# PERLOG: make sim (the filter at the typical corner), make test (what CI runs)
SIGNOFF ?= signoff
CONFIG  := signoff/perlog.toml

.PHONY: sim test pytest signoff pending layout model datasheet clean

# The main job: the whole filter at the typical corner, printing its figures.
sim:
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(SIGNOFF) sim $(CONFIG) tune --corner tt
	$(SIGNOFF) sim $(CONFIG) iq --corner tt

# What CI runs: the measurement code's tests, the whole sign-off, the open list.
test: pytest signoff pending

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending: open rows and parts not built =="
	@cat signoff/pending

# Parts of the specification not built yet (listed in signoff/pending).
layout model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
