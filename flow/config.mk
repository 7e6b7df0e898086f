export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
export CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_logic
export PLATFORM = sky130hd

# the behavioural clock cells give way to their library cells in synthesis
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(filter-out %/clock_gate.sv %/clock_buffer.sv,$(wildcard $(PROJECT_DIR)/rtl/*.sv)) \
                       $(FLOW_DIR)/clock_cells.v
# the library's full adder cells are slower than what ABC makes of the same sums
export ADDER_MAP_FILE :=

export SDC_FILE = $(FLOW_DIR)/rx_logic.sdc
export LOGIC_SDC = $(SDC_FILE)

export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export PRE_GLOBAL_PLACE_TCL = $(FLOW_DIR)/pre_place.tcl

export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60

# clock gates take their clock at the registers' latency, so that their enables get a whole cycle. the
# 800 MHz tree is built from small buffers, because the largest took 1.2 mW at tt.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
                  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# the repair aims past zero, so that the routed parasitics leave no path negative
export SETUP_SLACK_MARGIN = 0.15
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# no repair after global routing. on its estimates the 800 MHz shift paths fell 0.6 ns short, and the buffer
# it put on one of them left that path 0.05 ns short on the routed parasitics.
export SKIP_INCREMENTAL_REPAIR = 1

export DETAILED_ROUTE_ARGS = -drc_report_iter_step 5 -verbose 1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
