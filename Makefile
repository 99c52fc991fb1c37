PDK_ROOT ?= /opt/pdk
CELLS := bias lo_trim_dac lo_ring lo_buffer mixer_core if_load if_amp
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XHOME := $(CURDIR)/build/xhome

.PHONY: all netlists schematics deps test rf ring-sweep clean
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

rf: deps netlists
	signoff sim signoff/watnap.toml rf --corner tt

# ring frequency against starving current at ss, 1.5 V, -40 C and at tt; not in CI
ring-sweep: netlists
	signoff sim -j 2 sweeps/lo_sweep.toml ring_sweep --corner ss,tt
	python3 doc/plots/ring_sweep.py

clean:
	rm -rf build
