# qsum on sg13g2_stdcell through the stock flow
# QSUM_ROOT, the project folder, comes from the command line (python3 -m qsum.flow)

export DESIGN_NAME = qsum
export DESIGN_NICKNAME = qsum
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(QSUM_ROOT)/rtl/qsum.sv
export SDC_FILE = $(QSUM_ROOT)/qsum/flow/qsum.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired and reported; slow 1.08 V 125 C, fast 1.32 V -40 C
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.2

# a core of 100 um or more, as the platform's power ring needs
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.5

# The clock tree needs small clusters, because the library's fanout limit is 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill cells alone; the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# tracks on the cells' grid, and less capacity for the global router to promise
export MAKE_TRACKS = $(QSUM_ROOT)/qsum/flow/tracks.tcl
export FASTROUTE_TCL = $(QSUM_ROOT)/qsum/flow/fastroute.tcl
