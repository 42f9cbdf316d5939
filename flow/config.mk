FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = hk_ctrl
export DESIGN_NICKNAME = hk_ctrl
export PLATFORM        = sky130hd

# the logic, one module a file; hk_pll.sv and hk_afe_model.sv are the SoC top and its model, not logic
RTL = hk_ctrl.sv \
      hk_regs.sv \
      hk_seq.sv \
      hk_sync.sv \
      hk_cal.sv \
      hk_integ.sv \
      hk_lock.sv \
      hk_dcc.sv
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/,$(RTL))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# ABC builds the adders for speed: the stock map's ripple of full adders took 23 ns of the
# integrator's 20 at the slow corner (doc/notes/flow-integ-late-dn.md)
export ADDER_MAP_FILE     :=

# slow is 0.11 V under the ss corner's 1.71 V and fast 0.06 V over ff's 1.89 V: the kit has no
# ss 125 C view, and the lower supply outweighs the 25 C
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Magic finds licon.8a (poly around a poly contact) in these cells of the flow's GDS when placed:
# the hold repair's delay buffers and one AOI (doc/notes/flow-magic-licon.md)
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s15_2 \
                         sky130_fd_sc_hd__a2111oi_0

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.45
export CORE_MARGIN      = 4

export FASTROUTE_TCL    = $(FLOW_DIR)/fastroute.tcl

export NUM_CORES = 3

# the tree first, then the port budgets from its mean arrival, then the repair
export HK_SDC                 = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
