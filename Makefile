PDK_ROOT ?= /opt/pdk
CELLS := bias lo_trim_dac lo_ring lo_buffer mixer_core if_load if_amp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XHOME := $(CURDIR)/build/xhome

.PHONY: all netlists schematics deps test rf crossings clean
all: netlists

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

test: deps netlists
	python3 -m pytest -q tests

# the whole front end at tt; prints the bench's progress from its log as it
# goes, then signoff's verdict on the rows
RF_LOG := build/rf/spec/rf/tt/command.log
rf: deps netlists
	@rm -f $(RF_LOG); signoff sim signoff/watnap.toml rf --corner tt --out build/rf \
	  > build/rf.out 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && [ ! -f $(RF_LOG) ]; do sleep 1; done; \
	if [ -f $(RF_LOG) ]; then tail -n +1 -f --pid=$$sim $(RF_LOG); fi; \
	wait $$sim; status=$$?; cat build/rf.out; exit $$status

# the specification's crossings, outside CI (about an hour on two cores);
# writes doc/crossings.md
crossings: deps netlists
	python3 crossings/run.py

clean:
	rm -rf build
