# PERLOG: make sim (the filter at the typical corner), make test (what CI runs)
SIGNOFF ?= signoff
CONFIG  := signoff/perlog.toml
LEAVES  := signoff/split_loop.toml signoff/div_loop.toml

.PHONY: sim test pytest signoff pending crossings layout model datasheet clean

# The main job: the whole filter at the typical corner, printing its figures.
sim:
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(SIGNOFF) sim $(CONFIG) tune --corner tt
	$(SIGNOFF) sim $(CONFIG) iq --corner tt

# What CI runs: the measurement code's tests, the layout, the whole sign-off, the open list.
test: pytest layout signoff pending

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: layout
	for c in $(LEAVES) $(CONFIG); do $(SIGNOFF) run $$c || exit 1; done

pending:
	@echo "== signoff/pending: open rows and parts not built =="
	@cat signoff/pending

# Each block's shortest bench at the crossings, once, outside CI (doc/crossings.md).
crossings:
	$(SIGNOFF) run -j 3 crossings/perlog_crossings.toml

# The drawn leaves, split_loop and div_loop, as GDS for sign-off (never committed)
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) -m perlog.layout --out build/gds

# Parts of the specification not built yet (listed in signoff/pending).
model datasheet:
	@echo "make $@: not built yet; see signoff/pending" >&2; exit 1

clean:
	rm -rf build
