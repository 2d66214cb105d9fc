# ----------------------------------------------------------------------------
# config.mk    stock-flow settings of the gated counter
# ----------------------------------------------------------------------------
export DESIGN_NAME                      = lr_counter
export DESIGN_NICKNAME                  = lr_counter
export PLATFORM                         = sky130hd

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------
COUNTER_ROOT                            = $(abspath $(DESIGN_DIR)/../..)
COUNTER_LIB                             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES                    = $(COUNTER_ROOT)/rtl/lr_counter.sv
export SYNTH_HDL_FRONTEND               = slang
export SDC_FILE                         = $(DESIGN_DIR)/constraint.sdc

# The platform's adder map builds count + pulse as a ripple of 19 half
# adders, 23 ns at the slow corner. Without it, ABC builds a shallower
# increment.
export ADDER_MAP_FILE                  :=

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads
# the constraints under a name of its own.
export COUNTER_SDC                      = $(DESIGN_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Liberty corners
# ----------------------------------------------------------------------------
# The converter's supply is 1.3 to 1.5 V at 0 to 70 C. ss_n40C_1v28 bounds
# that range from below and ff_n40C_1v56 from above; ff_n40C_1v56 leaves
# less hold slack than ff_100C_1v65.
export CORNERS                          = slow fast
export SLOW_LIB_FILES                   = $(COUNTER_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES                   = $(COUNTER_LIB)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# Hold is repaired 0.1 ns past zero, because repair sees estimated wires and
# the routed, extracted wires differ from them.
export HOLD_SLACK_MARGIN                = 0.1

# ----------------------------------------------------------------------------
# Floorplan and routing
# ----------------------------------------------------------------------------
export CORE_UTILIZATION                 = 40
export OR_SEED                          = 7

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------
# Port delays count from the mean clock arrival, which exists only once the
# tree is built, so timing is repaired in the hook after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING           = 1
export POST_CTS_TCL                     = $(DESIGN_DIR)/post_cts.tcl

# ----------------------------------------------------------------------------
# Tie cell padding
# ----------------------------------------------------------------------------
export COUNTER_PADDING                  = $(DESIGN_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(COUNTER_PADDING)
export PRE_DETAIL_PLACE_TCL             = $(COUNTER_PADDING)
export PRE_CTS_TCL                      = $(COUNTER_PADDING)
export PRE_GLOBAL_ROUTE_TCL             = $(COUNTER_PADDING)
