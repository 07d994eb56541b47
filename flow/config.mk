# Stock flow settings for the power-up sequencer on sky130hd

export DESIGN_NAME = humtrim_seq
export DESIGN_NICKNAME = humtrim_seq
export PLATFORM = sky130hd

# HUMTRIM_WORDS=32 builds the sequencer of humtrim32, with a 32-word shadow register and a fifth address bit
ifeq ($(HUMTRIM_WORDS),32)
export DESIGN_NICKNAME = humtrim_seq32
export VERILOG_TOP_PARAMS = WORDS 32
else ifneq ($(HUMTRIM_WORDS),16)
$(error HUMTRIM_WORDS is '$(HUMTRIM_WORDS)', 16 or 32 expected)
endif

export VERILOG_FILES = $(HUMTRIM_ROOT)/rtl/humtrim_seq.sv
export SDC_FILE = $(HUMTRIM_ROOT)/flow/constraint.sdc
export PRE_FLOORPLAN_TCL = $(HUMTRIM_ROOT)/flow/keep.tcl
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, as signoff's sky130hd corners
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 300 flops and their load muxes, about 560 at 32 words
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
