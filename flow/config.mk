# quefrac logic on sky130hd through the stock ORFS flow; flow/run.py calls it with WORK_HOME under build/flow
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = quefrac_logic
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(ROOT_DIR)/rtl/, accumulator.sv clock_gate.sv synchroniser.sv serial_word.sv \
	edge_counter.sv sequencer.sv quefrac_logic.sv)
export SDC_FILE = $(FLOW_DIR)/quefrac_logic.sdc

# corners the flow repairs, as the final timing's
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
# repaired at ss_n40C_1v60, the slower of the kit's two slow files for this logic, so a miss there is repaired
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
# the other slow file, timed by flow/run.py only; the kit has no Liberty at 1.71 V and 125 C
SLOW_HOT_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib

# The kit's full and half adders put the lock detector's count of wide on a ripple chain, which brought the search
# clock gate's enable 2.4 ns later at the slow corner.
export ADDER_MAP_FILE :=

# floorplan
# The core is six power stripe pitches wide (27.14 um on met4), so the outer stripes and their via stacks lie
# 13.57 um inside its edges, clear of the pins' routes; 60 rows high. About 34% of it holds cells.
export DIE_AREA = 0 0 173.88 174.08
export CORE_AREA = 5.52 5.44 168.36 168.64
export PLACE_DENSITY = 0.60
# A site between neighbours: two abutting OAI cells left met1 shorts at their inputs that the router never cleared.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# clock trees
# The default rule on the root nets left a short at the gated clock's AND gate that the router never cleared. The
# trees are built of small buffers in large clusters, without dummy loads or delay buffers, since the registers
# alone take most of the logic's power in lock and a clkbuf_16 tree took as much again.
export CTS_ARGS = -sink_clustering_enable -sink_clustering_size 40 -sink_clustering_max_diameter 300 \
	-sink_buffer_max_cap_derate 0.5 -dont_use_dummy_load -no_insertion_delay -repair_clock_nets -apply_ndr none \
	-buf_list "sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4"

export OR_SEED = 7
export NUM_CORES = 2
