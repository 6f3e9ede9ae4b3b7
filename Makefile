PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2

CELLS = bias iref rtrim capbank integ comp latch
NETLISTS = $(CELLS:%=build/netlist/%.spice)
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CORNER ?= tt

.PHONY: all netlists run test pytest signoff block clean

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

# main job: the whole oscillator at typical, code 64, both ranges
run: netlists
	DILRELAX_CORNER=tt python3 -m benches.function

# one block bench at one corner: make block BENCH=capbank CORNER=tt
block: netlists
	benches/run_block.sh benches/blocks/$(BENCH).sp $(CORNER)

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
