export DESIGN_NAME = sarlogic
export PLATFORM = ihp-sg13g2

export SARLOGIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export SARLOGIC_RTL := $(abspath $(SARLOGIC_FLOW)/../../rtl)

export VERILOG_FILES = $(SARLOGIC_RTL)/sarlogic.sv
export SDC_FILE = $(SARLOGIC_FLOW)/sarlogic.sdc
export SYNTH_HDL_FRONTEND = slang

# A core of 70 um was 86 % full after the floorplan, and detailed placement failed in the clock tree
# step, so the core is 80 um square. The margin of 20 um holds the supply ring.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 20 20 100 100
export PLACE_DENSITY = 0.7
export MAKE_TRACKS = $(SARLOGIC_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SARLOGIC_FLOW)/fastroute.tcl

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The tree is repaired by post_cts.tcl, which reads the SDC again once the tree is built so that the
# port budgets count from the clock arrival at the registers. The flow clears SDC_FILE before that
# step, so the path is passed in SARLOGIC_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SARLOGIC_FLOW)/post_cts.tcl
export SARLOGIC_SDC = $(SDC_FILE)

# Liberty allows a fanout of 8, clock pins included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler only. The platform's default list adds decap cells, whose leakage counts in the current rows.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
