# RevTenCell build: netlists from the xschem leaf cells, the generated array, tests, sign-off.
# `make` builds everything that simulation needs; `make test` runs the project's own tests.

XSCHEMRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON    ?= python3
LEAVES    := bitcell rowtail predec rowdrv colpre colmux wrdrv coldrv sa
NETLISTS  := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists array benches test signoff clean
all: netlists array benches

netlists: $(NETLISTS)

# xschem in batch with the kit's xschemrc; the top cell is written as a .subckt.
# 'undo_type memory' keeps parallel runs from racing on ~/.xschem (signoff notes).
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* into $@"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

# The array and its estimated line loads are generated; the committed copies must equal fresh ones.
array: build/array.spice
	for f in array array_wires; do cmp build/$$f.spice spice/$$f.spice \
	  || { echo "spice/$$f.spice is stale: run scripts/gen_array.py"; exit 1; }; done

build/array.spice: scripts/gen_array.py | build/xschem
	$(PYTHON) scripts/gen_array.py build

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/revtencell.toml

clean:
	rm -rf build

# The whole-macro bench decks are generated; the committed copies must equal fresh ones.
BENCHES := pattern read write leak power
benches: build/benches/.stamp
	for b in $(BENCHES); do cmp build/benches/$$b.sp benches/$$b.sp && cmp build/benches/$$b.expect.json benches/$$b.expect.json \
	  || { echo "benches/$$b.* are stale: run scripts/gen_benches.py"; exit 1; }; done

build/benches/.stamp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py build/benches
	touch $@
