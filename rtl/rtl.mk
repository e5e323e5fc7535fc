# sar_ctrl for d_cosim: the Icarus image that tb/ctrl.inc loads

RTL_SOURCES := rtl/sar_cosim.sv rtl/sar_ctrl.sv
RTL_IMAGE := build/rtl/sar_cosim.vvp

.PHONY: rtl
rtl: $(RTL_IMAGE)

# sar_cosim.sv goes first because its timescale also covers sar_ctrl.
$(RTL_IMAGE): $(RTL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s sar_cosim -o $@ $(RTL_SOURCES)
