# kalvo_tmctl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd).
# flow/flow.py passes this file as DESIGN_CONFIG to $FLOW_HOME/Makefile; all output goes to its
# WORK_HOME (build/flow/, or $SIGNOFF_DIR/orfs when signoff runs it).

export DESIGN_NAME = kalvo_tmctl
export PLATFORM    = sky130hd

KALVO_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PDK_ROOT ?= /opt/pdk
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The controller is SystemVerilog (enum, always_ff, functions): read by slang, built into Yosys.
export VERILOG_FILES = $(KALVO_FLOW)/../rtl/kalvo_tmctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KALVO_FLOW)/constraint.sdc

# The stock flow repairs one corner unless given two. VCCD spans 1.60 to 1.95 V over the analog
# corners (-20 to 85 C); the kit has ss at 1.60 V and ff at 1.95 V, each at -40 and 100 C. At
# these voltages sky130hd's registers are slowest cold at ss and fastest cold at ff, so the
# flow repairs at ss -40 C 1.60 V and ff -40 C 1.95 V; flow/flow.py times the 100 C views too.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold repair aims 0.1 ns above zero: the flow's last slack and the one measured on the SPEF
# can differ by some tens of ps.
export HOLD_SLACK_MARGIN = 0.1

# A small die: about 140 cells (24 registers) in a 50 um square core, one strap pair of the
# grid's met4 and met5 each way (27 um pitch), room for the fifteen pins (TCK, TDI, RST_N,
# TRIM[3:0], SEL[3:0], CODE[3:0]) around its edge.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
