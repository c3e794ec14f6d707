
XSCHEMRC  ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON    ?= python3
LEAVES    := bitcell rowtail predec rowdrv colpre colmux wrdrv coldrv sa
NETLISTS  := $(patsubst %,build/xschem/%.spice,$(LEAVES))

.PHONY: all netlists array benches layout cosim test signoff clean crossings plots
all: netlists array benches layout cosim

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

# The array and its leakage deck are generated; the committed copies must
# equal fresh ones.
array: build/array.spice
	for f in spice/array.spice benches/array_leak.sp; do cmp build/$$(basename $$f) $$f \
	  || { echo "$$f is stale: run scripts/gen_array.py"; exit 1; }; done

build/array.spice: scripts/gen_array.py | build/xschem
	$(PYTHON) scripts/gen_array.py build build

# The drawn array: bitcell, rowtail and array as .mag and GDS in build/layout (never committed), and
# the project's own LU.b and wide-metal rules on its GDS (layout/rules.py).
# Magic runs in batch with stdin closed, so a script error ends the run instead of waiting at a prompt.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
# Periphery leaves drawn so far, one script each (layout/LEAF.tcl, sourcing layout/devices.tcl)
DRAWN   := colpre rowdrv predec sa coldrv wrdrv colmux
WELL_ONLY := colpre   # leaves with no N+ outside an n-well, where LU.b has nothing to judge
layout: build/layout/rules.txt $(patsubst %,build/layout/%.rules.txt,$(DRAWN))

build/layout/array.mag: layout/array.tcl
	@mkdir -p build/layout
	rm -f build/layout/array.* build/layout/bitcell.* build/layout/rowtail.*
	$(MAGIC) layout/array.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q '^bitcell .* um2$$' build/layout/magic.log && test -s $@ \
	  || { tail -20 build/layout/magic.log; echo "layout/array.tcl did not finish"; rm -f build/layout/*.mag; exit 1; }
	@grep '^bitcell .* um2$$' build/layout/magic.log

build/layout/rules.txt: build/layout/array.mag layout/rules.py
	$(PYTHON) layout/rules.py build/layout/array.gds > $@.new || { cat $@.new; rm -f $@.new; exit 1; }
	@mv $@.new $@
	@tail -2 $@

.PRECIOUS: build/layout/%.mag
build/layout/%.mag: layout/%.tcl layout/devices.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.mag build/layout/$*.gds
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@grep -q '^$* drawn$$' build/layout/$*.log && test -s $@ \
	  || { tail -20 build/layout/$*.log; echo "$< did not finish"; rm -f $@; exit 1; }

build/layout/%.rules.txt: build/layout/%.mag layout/rules.py
	$(PYTHON) layout/rules.py build/layout/$*.gds $(if $(filter $*,$(WELL_ONLY)),--well-only) > $@.new \
	  || { cat $@.new; rm -f $@.new; exit 1; }
	@mv $@.new $@

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/revtencell.toml

clean:
	rm -rf build

# The whole-macro decks are hand-written and include generated parts (drivers, initial conditions,
# sampled nodes); the committed generated files must equal fresh ones.
BENCHES   := pattern read write leak power
GENERATED := $(patsubst %,generated/%.inc,$(BENCHES)) generated/pattern.vec $(patsubst %,%.expect.json,$(BENCHES))
benches: build/benches/.stamp
	for f in $(GENERATED); do cmp build/benches/$$f benches/$$f \
	  || { echo "benches/$$f is stale: run scripts/gen_benches.py"; exit 1; }; done

build/benches/.stamp: scripts/gen_benches.py spice/revtencell.spice spice/rowdec.spice spice/bitslice.spice
	$(PYTHON) scripts/gen_benches.py build/benches
	touch $@

# The access sequencer for d_cosim in the pattern bench: Icarus, one input and one output vector.
cosim: build/cosim/seq_vec.vvp

build/cosim/seq_vec.vvp: benches/cosim/seq_vec.sv rtl/revtencell_seq.sv
	@mkdir -p build/cosim
	iverilog -g2012 -Wall -s seq_vec -o $@ benches/cosim/seq_vec.sv rtl/revtencell_seq.sv

# Block, read and write benches at the corner crossings (outside CI); writes doc/crossings.md.
crossings: all
	$(PYTHON) scripts/crossings.py

# Datasheet plots and the per-corner results table, from the sign-off run in build/signoff (outside
# CI: run after `bash .ci/run` or `make signoff`). RUN names that run in the generated table.
SPEC := build/signoff/revtencell/spec
RUN  ?= the last whole sign-off run
TIMING_WINDOW ?= 345 515
plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) scripts/plots.py margins $(SPEC)
	$(PYTHON) scripts/plots.py read $(SPEC)/read/ss_temp_-40_vdd_0.9/read_wave.dat --window 45 80 \
	  --title "Read of 1 at ss 0.9 V -40 C, extracted array ($(RUN))"
	$(PYTHON) scripts/plots.py timing $(SPEC)/pattern/tt_vdd_0.9/pattern_wave.dat --window $(TIMING_WINDOW) \
	  --title "Write 1111 to word 3, retention, read words 0 and 1, tt 0.9 V ($(RUN))"
	$(PYTHON) scripts/results_table.py $(SPEC) --run "$(RUN)"
	klayout -zz -rd gds=build/layout/array.gds -rd png=doc/array_corner.png -r layout/plot.py
	klayout -zz -rd group=rowdec -rd png=doc/layout_rowdec.png -r layout/plot_leaves.py
	klayout -zz -rd group=bitslice -rd png=doc/layout_bitslice.png -r layout/plot_leaves.py

# The real-number model and its testbenches must compile in Icarus; the model bench
# (scripts/model.py) runs them at each corner with that corner's parameters.
MODEL_RTL := model/revtencell_model.sv rtl/revtencell_seq.sv
.PHONY: model
all: model
model: build/model/march_tb.vvp build/model/read_tb.vvp build/model/wake_tb.vvp

build/model/%.vvp: model/%.sv $(MODEL_RTL)
	@mkdir -p build/model
	iverilog -g2012 -o $@ $^
