# ==============================================================================
# config.mk   ORFS settings for the sequencer and encoder
# ==============================================================================

export DESIGN_NAME     = bedsa_logic
export DESIGN_NICKNAME = bedsa_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(BEDSA_ROOT)/logic/bedsa_encoder.sv \
                            $(BEDSA_ROOT)/logic/bedsa_sequencer.sv \
                            $(BEDSA_ROOT)/logic/bedsa_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BEDSA_ROOT)/flow/bedsa_logic.sdc

# Timing corners
# The stock flow repairs a single corner unless both are named here.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Ports
# The latch bits and the controls meet their budgets only without port buffers,
# and every port sees one bridge.
export DONT_BUFFER_PORTS = 1

# Floorplan
# A denser core keeps the slot count, the gates and their decode close, which
# the gate enables need at the slow corner.
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.75

# Clock tree
# pre_cts.tcl builds the whole tree and hands the builder no net, so the
# builder's settings below only take effect if a clock net is added without
# being built there. The kit's fanout limit of 8 holds on clock nets too.
export CTS_ARGS    = -sink_clustering_enable -repair_clock_nets \
                     -distance_between_buffers 100 \
                     -sink_clustering_size 8 -sink_clustering_max_diameter 150 \
                     -macro_clustering_size 8 -macro_clustering_max_diameter 150 \
                     -buf_list {sg13g2_buf_2 sg13g2_buf_4} \
                     -no_insertion_delay -dont_use_dummy_load
export PRE_CTS_TCL = $(BEDSA_ROOT)/flow/pre_cts.tcl

# Hold delays
export PRE_FLOORPLAN_TCL = $(BEDSA_ROOT)/flow/dont_touch.tcl

# Routing
# The platform's own tracks miss the cell grid, which slows detailed routing.
export MAKE_TRACKS   = $(BEDSA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(BEDSA_ROOT)/flow/fastroute.tcl

# Cell list
# The platform keeps its latch-based clock gates off the cell list, and the
# sequencer places sg13g2_lgcp_1 itself, so the list is set here without them.
# The largest buffers and inverters are kept off it, because the resizer put
# them on the parity net, which moves at every edge, where they cost more
# power than the time they save.
override export DONT_USE_CELLS = sg13g2_sighold sg13g2_dfrbp_2 sg13g2_buf_8 sg13g2_buf_16 \
                                 sg13g2_inv_8 sg13g2_inv_16

# Sizing
# The platform lets the resizer swap a cell only for one of the same
# footprint, which keeps the decode into the sampling gate's enable at its
# smallest drive and misses set-up at the slow corner. Other footprints are
# allowed here.
override export MATCH_CELL_FOOTPRINT = 0

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
