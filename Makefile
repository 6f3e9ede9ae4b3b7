PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

CELLS = bias iref rtrim capbank integ comp latch
NETLISTS = $(CELLS:%=build/netlist/%.spice)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt

.PHONY: all netlists layout run test pytest signoff block blocks count clean

all: netlists

netlists: $(NETLISTS) build/core/core.spice build/probe/iref_probe.spice build/probe/wires.spice

# xschem needs a ~/.xschem folder even in batch mode
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --netlist_path build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

# the timing core as one cell: its schematic for lvs, without the estimated wire loads that the
# schematic simulations carry, and its layout drawn by Magic
build/core/core.spice: spice/core.spice build/netlist/rtrim.spice build/netlist/capbank.spice build/netlist/integ.spice
	@mkdir -p build/core
	grep -h -v '^cwire' $^ > $@

# iref with the OTA's feedback gate on a port of its own, and the top cell's wire loads on iref's
# nets, for the loop-gain benches
build/probe/iref_probe.spice: build/netlist/iref.spice benches/loop_break.py
	python3 benches/loop_break.py $< $@ iref XMI1 VRSENSE

IREF_NETS = nbias pbias vr ich it1 it2 it3 it4 drive
build/probe/wires.spice: spice/dilrelaxclock.spice
	@mkdir -p build/probe
	grep -E '^cwire_($(shell echo $(IREF_NETS) | tr ' ' '|')) ' $< | sed 's/ VSS / 0 /' > $@
	@test $$(wc -l < $@) -eq $(words $(IREF_NETS)) || { echo "$@: not one wire load per iref net"; rm -f $@; exit 1; }

MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
build/layout/core.gds: layout/core.tcl layout/extblock.py build/core/core.spice
	@rm -rf build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout.log 2>&1 || \
	  { tail -20 build/layout.log; exit 1; }
	@grep -q '^core: ' build/layout.log || { tail -20 build/layout.log; exit 1; }
	@grep '^core: ' build/layout.log
	python3 layout/extblock.py $@

layout: build/layout/core.gds

xschem/rtrim.sch: xschem/rtrim_gen.py
	python3 xschem/rtrim_gen.py

xschem/comp.sch: xschem/comp_gen.py
	python3 xschem/comp_gen.py

xschem/latch.sch: xschem/latch_gen.py
	python3 xschem/latch_gen.py

# main job: the whole oscillator at typical, code 64, both ranges; a line per step as it goes
run: netlists
	@echo "run: whole oscillator at tt, code 64, both ranges side by side"
	DILRELAX_CORNER=tt python3 -m benches.function

# transistors per block and in the whole circuit, against the budgets
count: netlists
	@python3 scripts/count.py

# one block bench at one corner: make block BENCH=capbank CORNER=tt
block: netlists
	benches/run_block.sh benches/blocks/$(BENCH).sp $(CORNER)

# every block bench at every corner, four at a time, a line per run as it ends
BLOCK_CORNERS = tt ss_cold ss_hot ff_cold ff_hot tt_rbcs tt_rwcs
blocks: netlists
	@mkdir -p build/blocks
	@for bench in $(CELLS); do for corner in $(BLOCK_CORNERS); do echo $$bench $$corner; done; done | \
	  xargs -P 4 -n 2 sh -c 'if benches/run_block.sh benches/blocks/$$0.sp $$1 > build/blocks/$$0-$$1.txt 2>&1; \
	    then echo "blocks: $$0 $$1 done"; else echo "blocks: $$0 $$1 FAILED"; exit 1; fi'

pytest: netlists
	python3 -m pytest -q tests

# the drawn core alone, then the whole circuit; both run before the status counts
signoff: netlists layout
	@status=0; signoff run signoff/core.toml || status=1; \
	  signoff run signoff/dilrelaxclock.toml || status=1; exit $$status

# the kit's LU.b and wide-metal spacing rules, on the drawn timing core
.PHONY: rulecheck
rulecheck: layout
	python3 scripts/rulecheck.py build/layout/core.gds core

test: netlists layout pytest rulecheck signoff
	@cat signoff/pending

clean:
	rm -rf build

# runs outside CI, a line per run as it ends; results go in the verification notes
JOBS ?= 8
SEEDS = 1 2 3 4 5 6 7 8 9 10
.PHONY: mismatch-drift crossings startup-corners

# trim at 27 C and 1.2 V, then the drift conditions, on fixed-seed mismatch samples at tt;
# the span on the same seeds with bcs and wcs passives
mismatch-drift: netlists
	@mkdir -p build/mismatch
	@for seed in $(SEEDS); do echo drift tt_mismatch $$seed; echo span tt_rbcs_mismatch $$seed; \
	  echo span tt_rwcs_mismatch $$seed; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'name=$$0-$$1-$$2; DILRELAX_CORNER=$$1 DILRELAX_SEED=$$2 \
	    DILRELAX_DIR=build/mismatch/$$name python3 -m benches.$$0 > build/mismatch/$$name.txt 2>&1; \
	    status=$$?; echo "mismatch-drift: $$name exit $$status"; exit $$status'; status=$$?; \
	  grep -H -E '^(code|cover_pct|error_[a-z0-9_]+_pct) = ' build/mismatch/*.txt; exit $$status

# block benches at the crossings of the specification's ranges, then the drift conditions at the
# two transistor and passive crossings
CROSSINGS = ss_cold ff_hot_low ss_bcs_cold ff_wcs_hot
crossings: netlists
	@mkdir -p build/crossings
	@(for corner in $(CROSSINGS); do for bench in $(CELLS); do echo block $$bench $$corner; done; done; \
	  for corner in ss_bcs_cold ff_wcs_hot; do echo drift drift $$corner; done) | \
	  xargs -P $(JOBS) -L 1 sh -c 'name=$$1-$$2; if [ $$0 = block ]; then \
	    benches/run_block.sh benches/blocks/$$1.sp $$2 > build/crossings/$$name.txt 2>&1; else \
	    DILRELAX_CORNER=$$2 DILRELAX_DIR=build/crossings/$$name python3 -m benches.drift \
	    > build/crossings/$$name.txt 2>&1; fi; status=$$?; echo "crossings: $$name exit $$status"; exit $$status'

# start-up with EN tied to VDD, from VTH at 0 V and at VDD, with and without comparator offsets
STARTUP_CORNERS = tt ss_cold ff_hot
startup-corners: netlists
	@for corner in $(STARTUP_CORNERS); do echo "startup-corners: $$corner"; \
	  $(MAKE) --no-print-directory startup-extra CORNER=$$corner || status=1; done; exit $${status:-0}

# sensitivity runs outside the rows, one corner at a time: make deadtime CORNER=ss_cold
VARIANTS = deadtime reset-delay heat startup-extra
.PHONY: $(VARIANTS)
$(VARIANTS): netlists
	@mkdir -p build/variants
	DILRELAX_CORNER=$(CORNER) bash -o pipefail -c 'python3 -m benches.variants $@ | tee build/variants/$@-$(CORNER).txt'
