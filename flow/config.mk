# freq_search on the kit's stock ORFS flow, platform sky130hd (flow/run.sh)
export DESIGN_NAME     = freq_search
export DESIGN_NICKNAME = freq_search
export PLATFORM        = sky130hd

export VERILOG_FILES = $(WATNAP_ROOT)/rtl/freq_search.sv
export SDC_FILE      = $(WATNAP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Liberty corners of the switched rail: VDD is 1.5 to 1.98 V less the
# header's drop, -40 to 85 C. Slow: ss, 1.40 V, -40 C, the slowest ss view
# at or below 1.5 V (a nand2_1 rises 0.169 ns into the table's middle
# load, against 0.113 ns at ss, 100 C, 1.40 V). Fast: ff, 1.95 V, 100 C
# (0.031 ns against 0.034 ns at ff, -40 C, 1.95 V), which is also where
# the cells leak most.
LIB_DIR = $(PLATFORM_DIR)/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib

# about 650 cells, 6000 um2 of them: a small square core
export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65

# repair hold with 50 ps to spare, setup to zero
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0
export TNS_END_PERCENT    = 100

# no half- and full-adder cells: they reach ABC as fixed boxes, and behind
# them it chains the LO counter's flip predictions into four gates
export ADDER_MAP_FILE :=
