PDK_ROOT ?= /opt/pdk
CELLS := bias lo_trim_dac lo_ring lo_buffer mixer_core if_load if_amp lo_prescaler search_supply
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XHOME := $(CURDIR)/build/xhome

.PHONY: all netlists schematics deps test rf crossings ring-sweep layout layout-png clean
all: netlists layout

deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	python3 -m pip install -q -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem in batch wants a writable ~/.xschem; give it one under build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XHOME)/.xschem
	cd xschem && HOME=$(XHOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist $*.sch
	@test -s $@

# bias, if_amp and the LO cells are typed out from device lists
schematics:
	python3 xschem/gen/bias.py xschem/bias.sch
	python3 xschem/gen/if_amp.py xschem/if_amp.sch
	python3 xschem/gen/lo_chain.py
	python3 xschem/gen/search.py

# mixer_core drawn by its Magic script; the GDS stays in build/ (never committed).
# magic ends a failed script with status 0, so the old GDS goes first and the new one must exist
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mixer_core.tcl </dev/null >build/layout/mixer_core.log 2>&1 \
	  || { cat build/layout/mixer_core.log; exit 1; }
	@grep -q 'mixer_core: wrote' build/layout/mixer_core.log || { cat build/layout/mixer_core.log; exit 1; }
	@test -s $@

# the committed picture of the layout, rendered headless with the kit's layer colours
layout-png: build/layout/mixer_core.gds
	klayout -b -r layout/render.py -rd gds=build/layout/mixer_core.gds -rd png=doc/mixer_core_layout.png

test: deps netlists
	python3 -m pytest -q tests

# the whole front end at tt; prints the bench's progress from its log as it
# goes, then signoff's verdict on the rows
RF_LOG := build/rf/spec/rf/tt/command.log
rf: deps netlists layout
	@rm -f $(RF_LOG); signoff sim signoff/watnap.toml rf --corner tt --out build/rf \
	  > build/rf.out 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && [ ! -f $(RF_LOG) ]; do sleep 1; done; \
	if [ -f $(RF_LOG) ]; then tail -n +1 -f --pid=$$sim $(RF_LOG); fi; \
	wait $$sim; status=$$?; cat build/rf.out; exit $$status

# the specification's crossings, outside CI (about an hour on two cores);
# writes doc/crossings.md
crossings: deps netlists layout
	python3 crossings/run.py

# ring frequency against starving current at ss, 1.5 V, -40 C and at tt; not in CI
ring-sweep: netlists
	signoff sim -j 2 sweeps/lo_sweep.toml ring_sweep --corner ss,tt
	python3 doc/plots/ring_sweep.py

clean:
	rm -rf build
