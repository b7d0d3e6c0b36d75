# PERLOG: make sim (the filter at the typical corner), make test (what CI runs)
SIGNOFF ?= signoff
CONFIG  := signoff/perlog.toml
LEAVES  := signoff/split_loop.toml signoff/div_loop.toml signoff/sinh_loop.toml

.PHONY: sim test pytest signoff pending crossings layout leaves wiring model plots application datasheet dr_seeds nodeset clean

# The main job: the whole filter at the typical corner, printing its figures.
sim:
	$(SIGNOFF) sim $(CONFIG) func --corner tt
	$(SIGNOFF) sim $(CONFIG) tune --corner tt
	$(SIGNOFF) sim $(CONFIG) iq --corner tt

# What CI runs: the measurement code's tests, the layout, the leaves' wiring
# budgets, the whole sign-off, the open list.
test: pytest layout signoff pending

pytest:
	python3 -m pytest -q -p no:cacheprovider tests

signoff: wiring
	for c in $(LEAVES) $(CONFIG); do $(SIGNOFF) run $$c || exit 1; done

pending:
	@echo "== signoff/pending: open rows and parts not built =="
	@cat signoff/pending

# Each block's shortest bench at the crossings, once, outside CI (doc/crossings.md).
crossings:
	$(SIGNOFF) run -j 3 crossings/perlog_crossings.toml

# The drawn leaves, split_loop, div_loop and sinh_loop, as GDS for sign-off (never committed)
PYTHON_EXE ?= python3
layout:
	$(PYTHON_EXE) -m perlog.layout --out build/gds

# The leaves as the whole circuit simulates them: Magic's netlist with selft=0
# on each npn13G2 unit, as the schematics set it. Magic's carries nx only, and
# the kit's default selft=1 gave every unit a thermal node, on which the
# whole circuit's op failed at fast_hot (PERLOG design failures, "Self-heating
# in the extracted leaves").
LEAF_CELLS := split_loop div_loop sinh_loop
leaves: layout
	mkdir -p build/leaves
	for c in $(LEAF_CELLS); do \
	  $(SIGNOFF) extract signoff/$$c.toml $$c && \
	  python3 -m perlog.extracted build/extracted/$$c.spice build/leaves/$$c.spice --schematic cells/$$c.spice || exit 1; \
	done

# Each high-impedance net's extracted wiring against its budget in
# perlog/layout.py; fails when one is over
wiring: leaves
	python3 -m perlog.layout --budget $(foreach c,$(LEAF_CELLS),build/leaves/$(c).spice)

# Long records from the model, once, outside CI (doc/records.md). A run that
# fails does not stop make: perlog.records writes it down as a failed record
# and then exits with an error. The model bench runs its six decks at once, so
# its corners run one at a time.
RECORDS := build/records
model: leaves
	-$(SIGNOFF) sim $(CONFIG) model --corner tt,slow_cold,fast_hot -j 1 --out $(RECORDS)/model
	-$(SIGNOFF) sim $(CONFIG) noise --corner tt --out $(RECORDS)/noise
	-$(SIGNOFF) sim records/perlog_records.toml noise_spectrum --corner tt --out $(RECORDS)/noise_spectrum
	python3 -m perlog.records --runs $(RECORDS) --out doc/records.md --data $(RECORDS)/records.json

# The datasheet's curves in doc/: the model's from the last make model, the
# transistors' from the record decks (records/perlog_records.toml), and the
# supply-current table printed for the datasheet
CURVES := fc_sweep startup_curve overload curves_1k6 curves_8k
plots: leaves
	-$(SIGNOFF) sim records/perlog_records.toml $(CURVES) --corner tt,slow_cold,fast_hot -j 4 --out $(RECORDS)/curves
	-$(SIGNOFF) sim records/perlog_records.toml fc_temp --corner tt --out $(RECORDS)/fc_temp
	python3 -m perlog.plots --data $(RECORDS)/records.json --runs $(RECORDS) --out doc

# The datasheet's application circuits at tt: two PERLOGs in cascade, and
# ITUNE from a PTAT source (records/perlog_application.toml)
application: leaves
	$(SIGNOFF) sim records/perlog_application.toml cascade ptat_tune --corner tt -j 2 --out $(RECORDS)/application

# The dynamic range in 10 fixed-seed mismatch samples at slow_cold, outside
# CI (W8): signoff's summary and each sample's dr_db, or the bench's reason
# for none, go to doc/dr_seeds.txt
DRS := $(RECORDS)/dr_seeds/spec/noise
dr_seeds: leaves
	mkdir -p $(RECORDS)
	-$(SIGNOFF) sim records/perlog_records.toml noise --corner slow_cold --samples 10 -j 4 --out $(RECORDS)/dr_seeds > $(RECORDS)/dr_seeds.log 2>&1
	{ echo "# make dr_seeds: noise bench, slow_cold, 10 fixed-seed samples, loops extracted (generated)"; \
	  grep -E "dr_seeds|dynamic range|^noise" $(RECORDS)/dr_seeds.log; \
	  for n in 1 2 3 4 5 6 7 8 9 10; do \
	    f=$(DRS)/slow_cold_sample_$$n/run.log; \
	    echo "sample $$n: $$(grep -h -E '^dr_db =|no setting found|no figure' $$f 2>/dev/null | tr '\n' ' ' || true)"; \
	  done; } | sed 's#$(CURDIR)/##g' > doc/dr_seeds.txt

# The op's starting guesses for every whole-circuit deck: the nets of a
# settled transient at slow_cold, leaves extracted (benches/nodeset.spice,
# generated). Run it again after a change of the cells.
nodeset: leaves
	$(SIGNOFF) sim records/perlog_records.toml op_guess --corner slow_cold --out $(RECORDS)/op_guess
	python3 -m perlog.nodeset $(RECORDS)/op_guess/spec/op_guess/slow_cold/nodes.raw --corner slow_cold

# The datasheet's table from the last sign-off run (make signoff first)
datasheet:
	python3 -m perlog.datasheet build/signoff/perlog/spec/values.csv

clean:
	rm -rf build
