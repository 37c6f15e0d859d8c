PYTHON ?= python3

.PHONY: all gates clean
all: ../build/rtl/sd_ctrl.vvp

# blocks/sd_ctrl.spice loads the compiled design from build/rtl through d_cosim.
../build/rtl/sd_ctrl.vvp: sd_ctrl.sv
	mkdir -p ../build/rtl
	iverilog -g2012 -Wall -o $@ $<

# GATE-LEVEL NETLIST
# Yosys maps the design on the kit's typical Liberty. Decks that count the
# logic's supply current hold this view in place of the d_cosim one.
gates: ../build/rtl/sd_ctrl_gates.spice

../build/rtl/sd_ctrl_gates.spice: sd_ctrl.sv gates.py
	$(PYTHON) gates.py --design sd_ctrl.sv --output $@

clean:
	rm -f ../build/rtl/sd_ctrl.vvp ../build/rtl/sd_ctrl_gates.*
