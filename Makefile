PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

CELLS = bias iref rtrim capbank integ comp latch
NETLISTS = $(CELLS:%=build/netlist/%.spice)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt

.PHONY: all netlists run test pytest signoff block blocks count clean

all: netlists

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder even in batch mode
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  --netlist_path build/netlist $<
	@grep -q '^\.subckt $*' $@ || { echo "no subckt in $@"; rm -f $@; exit 1; }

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

signoff: netlists
	signoff run signoff/dilrelaxclock.toml

test: netlists pytest signoff
	@cat signoff/pending

clean:
	rm -rf build

# sensitivity runs outside the rows, one corner at a time: make deadtime CORNER=ss_cold
VARIANTS = deadtime reset-delay startup-extra
.PHONY: $(VARIANTS)
$(VARIANTS): netlists
	@mkdir -p build/variants
	DILRELAX_CORNER=$(CORNER) python3 -m benches.variants $@ > build/variants/$@-$(CORNER).txt; \
	  status=$$?; cat build/variants/$@-$(CORNER).txt; exit $$status
