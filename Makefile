PDK_ROOT ?= /opt/pdk
CELLS := bias lo_trim_dac lo_ring lo_buffer mixer_core if_load if_amp lo_prescaler search_supply
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XHOME := $(CURDIR)/build/xhome

.PHONY: all netlists schematics symbol macro deps test rf crossings ring-sweep model-records lo-settle ring-curves logic logic-sim logic-flow logic-png layout layout-png plots clean
all: netlists layout

# every python step runs from a virtual environment under build/, since a
# distribution's own python3 refuses pip installs into itself
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

deps: $(VENV)/.deps

$(VENV)/.deps: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem in batch wants a writable ~/.xschem; give it one under build/
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(XHOME)/.xschem
	cd xschem && HOME=$(XHOME) xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist $*.sch
	@test -s $@

# the macro in one file for an integrator's simulation: the leaf netlists, then
# the top level; xschem/watnap.sym includes it. The mixer core here is its
# schematic; signoff simulates the extracted one
macro: build/netlist/watnap_macro.spice

build/netlist/watnap_macro.spice: $(NETLISTS) spice/watnap.spice
	cat $(NETLISTS) spice/watnap.spice > $@

symbol:
	python3 xschem/gen/symbol.py xschem/watnap.sym

# bias, if_amp and the LO cells are typed out from device lists
schematics:
	python3 xschem/gen/bias.py xschem/bias.sch
	python3 xschem/gen/if_amp.py xschem/if_amp.sch
	python3 xschem/gen/lo_chain.py
	python3 xschem/gen/search.py

# each drawn cell by its Magic script, layout/CELL.tcl; the GDS stays in build/
# (never committed). magic ends a failed script with status 0, so the old GDS
# goes first and the new one must exist
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(filter-out lib,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/lib.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 \
	  || { cat build/layout/$*.log; exit 1; }
	@grep -q '$*: wrote' build/layout/$*.log || { cat build/layout/$*.log; exit 1; }
	@test -s $@

# the committed pictures of the layouts, rendered headless with the kit's layer colours
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds
	klayout -b -r layout/render.py -rd gds=$< -rd png=$@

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
ring-sweep: deps netlists
	signoff sim -j 2 sweeps/lo_sweep.toml ring_sweep --corner ss,tt
	python3 doc/plots/ring_sweep.py

# the block-LO model away from its measured point: the model bench at tt, ss and
# ff, then GT and S11 against RF and IF and GT against switch width and R_L from
# each corner's parameters; writes doc/model_records.md and doc/model_records.png.
# Not in CI: about 4 minutes a corner on two cores
MODEL_RUNS := build/model_records
model-records: deps netlists layout
	rm -rf $(MODEL_RUNS)
	signoff sim -j 2 signoff/watnap.toml model --corner tt,ss,ff --out $(MODEL_RUNS)
	PYTHONPATH=$(CURDIR) python3 doc/plots/model_records.py $(MODEL_RUNS)/spec/model \
	  doc/model_records.md doc/model_records.png

# the datasheet's plots, from the run folders of a whole `signoff run` of both
# configurations (CI leaves them in build/signoff)
plots: deps
	python3 doc/plots/datasheet.py

# frequency settling after a trim step in a running ring at ss, tt and ff;
# not in CI (about 6 minutes a corner on the schematics, not yet timed on the
# drawn cells); the ring model of the logic bench
# takes the slowest corner's time constant (doc/design-notes.md)
lo-settle: deps netlists layout
	signoff sim -j 2 sweeps/lo_settle.toml lo_settle --corner ss,tt,ff --out build/lo_settle
	python3 doc/plots/lo_settle.py build/lo_settle/spec/lo_settle

# the ring curves of the logic bench, from a signoff run's lo_trim folders
# (the default is CI's build folder); rewrites tests/cases/ring_curves.txt
LO_TRIM_RUN ?= build/signoff/watnap/spec/lo_trim
ring-curves: deps
	python3 tests/cases/make_ring_curves.py $(LO_TRIM_RUN)

# the frequency search: its Icarus bench and reset test, then its ORFS flow,
# each judged on its rows
logic: logic-sim logic-flow

logic-sim:
	signoff sim signoff/watnap.toml logic_sim --out build/logic

logic-flow:
	signoff sim signoff/watnap.toml logic_flow --out build/logic

# the committed picture of the routed logic, from the last logic_flow run
FLOW_GDS := build/flow/results/sky130hd/freq_search/base/6_final.gds
logic-png:
	@test -s $(FLOW_GDS) || { echo "no $(FLOW_GDS): run make logic-flow"; exit 1; }
	klayout -b -r layout/render.py -rd gds=$(FLOW_GDS) -rd png=doc/freq_search_layout.png

clean:
	rm -rf build
