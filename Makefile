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
	benches/run_block.sh benches/function.sp tt > /dev/null
	SIGNOFF_DIR=build/blocks/function/tt SIGNOFF_VDD=1.2 python3 benches/function_post.py

# one block bench at one corner: make block BENCH=capbank CORNER=tt
block: netlists
	benches/run_block.sh benches/blocks/$(BENCH).sp $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: netlists
	signoff run signoff/dilrelaxclock.toml

test: pytest signoff
	@cat signoff/pending

clean:
	rm -rf build
