# rtl/rtl.mk: the test-mode controller for ngspice's d_cosim (Icarus, ivlng), and the stimulus
# of its co-simulation check (tb/tmctl_cosim.sp). Included from the top Makefile; paths are
# relative to the project root.
#
# ivlng (in ngspice's library folder) loads the .vvp given in the d_cosim model card,
# $ROOT/build/rtl/kalvo_tmctl.vvp. ngspice lowercases that path, so decks name it through a link
# in their run folder (the sign-off tool's, and kalvo.decks for the command benches): the
# checkout's path may hold capitals (tests/test_capital_path.py).

IVERILOG ?= iverilog
PYTHON   ?= python3

TMCTL_VVP       := build/rtl/kalvo_tmctl.vvp
TMCTL_COSIM_INC := build/tb/tmctl_cosim_stim.inc

# Frames of tb/tmctl_cosim.sp (hex bytes; reset = an RST_N pulse): with VCCD at 0 V, key,
# VREF, override 0xF; reset; key, VREF, VBE1, override 0x5, exit from VBE1 (routes VREF and
# stays open), VREF, VREF_BUF, VBE1, VREF_BUF, exit from VREF_BUF (locks, override kept), key,
# VREF, exit, a wrong key after exit (blocks, override kept), key (ignored); reset, wrong key
# 0xB3 (blocks), key, VREF and VREF_BUF (ignored). The deck lists what each slot must give.
TMCTL_COSIM_FRAMES := b2,11,2f,reset,b2,11,12,25,3a,11,14,12,14,3a,b2,11,3a,14,b2,reset,b3,b2,11,14

$(TMCTL_VVP): rtl/kalvo_tmctl.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

$(TMCTL_COSIM_INC): kalvo/serial.py rtl/rtl.mk
	@mkdir -p $(@D)
	$(PYTHON) -m kalvo.serial --frames $(TMCTL_COSIM_FRAMES) --period 1e-6 --start 2e-6 \
	  --level vccd --tck VTCK:TCK:0 --tdi VTDI:TDI:0 --rst-n VRST_N:RST_N:0 --marks tf -o $@

.PHONY: tmctl-cosim
tmctl-cosim: $(TMCTL_VVP) $(TMCTL_COSIM_INC)
