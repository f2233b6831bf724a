# Verilator model of dco_ctrl for ngspice d_cosim

LOGIC_BUILD := build/logic
LOGIC_SOURCES := rtl/dco_ctrl_cosim.v rtl/dco_ctrl.sv rtl/mash11.sv
LOGIC_MODEL := $(LOGIC_BUILD)/dco_ctrl_cosim.so

.PHONY: logic logic-test logic-flow

logic: $(LOGIC_MODEL)

# vlnggen names the library after its first .v argument and passes only -fpic on top of
# Verilator's -Os, so compiler flags from the environment are dropped to keep -march out.
# It exits 0 even when Verilator fails, so the recipe checks for the library itself.
$(LOGIC_MODEL): $(LOGIC_SOURCES) rtl/logic.mk
	rm -rf $(LOGIC_BUILD)
	mkdir -p $(LOGIC_BUILD)
	cd $(LOGIC_BUILD) && env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS \
	  ngspice vlnggen -- --top-module dco_ctrl_cosim $(abspath $(LOGIC_SOURCES)) > vlnggen.log 2>&1
	test -f $@ || { tail -n 20 $(LOGIC_BUILD)/vlnggen.log; exit 1; }
	! grep -q -- '-march' $(LOGIC_BUILD)/vlnggen.log
	test "$$(grep -o 'dout_[a-z]*' $(LOGIC_BUILD)/dco_ctrl_cosim_obj_dir/outputs.h | tr '\n' ' ')" = \
	  "dout_high dout_low " || { echo "d_cosim output order changed"; rm -f $@; exit 1; }

logic-test:
	python3 -m pytest -q tests/logic

# the stock OpenROAD flow and its slack at both corners, as the signoff bench mash_flow runs it
logic-flow:
	mkdir -p $(LOGIC_BUILD)
	SIGNOFF_DIR=$(abspath $(LOGIC_BUILD)) python3 benches/mash_flow.py
