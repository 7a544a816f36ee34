PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3

KIT_HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_LIBERTY := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_VERILOG := $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v

LOGIC := build/logic

# The kit models run as plain gates without timing checks.
IVERILOG := iverilog -g2012 -DFUNCTIONAL

# Runs a testbench and fails unless its last line reports no failure.
define run_testbench
	vvp -n $(1) > $(2); status=$$?; cat $(2); test $$status -eq 0
	tail -n 1 $(2) | grep -Eq '^[0-9]+ passed, 0 failed$$'
endef

.PHONY: all logic logic-test logic-test-gates cosim layout convert crossings test clean clean-logic

all: logic logic-test logic-test-gates cosim layout

TEMP ?= 27
CORNER ?= tt

# SYNTHESIS

logic: $(LOGIC)/ut_ctrl.sp

$(LOGIC)/ut_ctrl.v: rtl/ut_ctrl.sv flow/synth.ys
	mkdir -p $(LOGIC)
	ln -sf $(KIT_LIBERTY) $(LOGIC)/
	TMPDIR=/tmp TERM=xterm yosys -q -l $(LOGIC)/synth.log flow/synth.ys
	grep -E '^ +[0-9]+ .*cells$$' $(LOGIC)/stat.txt

$(LOGIC)/ut_ctrl.sp: $(LOGIC)/ut_ctrl.v tools/netlist_to_spice.py
	$(PYTHON) tools/netlist_to_spice.py $< $@ --cells $(LOGIC)/cells.txt

# TESTBENCH ON THE RTL AND ON THE NETLIST

logic-test: $(LOGIC)/ut_ctrl_tb.vvp
	$(call run_testbench,$<,$(LOGIC)/ut_ctrl_tb.log)

logic-test-gates: $(LOGIC)/ut_ctrl_tb_gates.vvp
	$(call run_testbench,$<,$(LOGIC)/ut_ctrl_tb_gates.log)

$(LOGIC)/ut_ctrl_tb.vvp: tb/ut_ctrl_tb.sv rtl/ut_ctrl.sv
	mkdir -p $(LOGIC)
	$(IVERILOG) -DUNIT_DELAY=\#0 -s ut_ctrl_tb -o $@ $^ $(KIT_VERILOG)

# One unit of delay in every kit flop catches races that zero delay hides.
$(LOGIC)/ut_ctrl_tb_gates.vvp: tb/ut_ctrl_tb.sv $(LOGIC)/ut_ctrl.v
	$(IVERILOG) -DUNIT_DELAY=\#1 -s ut_ctrl_tb -o $@ $^ $(KIT_VERILOG)

# D_COSIM MODEL

cosim: $(LOGIC)/ut_ctrl_cosim.vvp

$(LOGIC)/ut_ctrl_cosim.vvp: tb/ut_ctrl_cosim_top.sv rtl/ut_ctrl.sv
	mkdir -p $(LOGIC)
	$(IVERILOG) -DUNIT_DELAY=\#0 -s ut_ctrl_cosim_top -o $@ $^ $(KIT_VERILOG)

clean-logic:
	rm -rf $(LOGIC)

# LAYOUT
# The integrator core, drawn by layout/ut_integrator.tcl in Magic from the kit's device generators.
# It takes seconds, so it always runs; the GDS is never committed.
LAYOUT := build/layout
MAGIC  := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	mkdir -p $(LAYOUT)
	rm -f $(LAYOUT)/ut_integrator.gds
	cd $(LAYOUT) && UT_GDS=ut_integrator.gds $(MAGIC) ../../layout/ut_integrator.tcl \
	    < /dev/null > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }
	@grep -q '^ut_integrator: wrote' $(LAYOUT)/magic.log || { grep -i -B2 -A2 error $(LAYOUT)/magic.log | tail -n 20; exit 1; }
	test -s $(LAYOUT)/ut_integrator.gds

# MAIN JOB
# One 1024-cycle conversion of the whole circuit on transistors, logic in d_cosim. signoff prints
# the bench's code, mu and density_err.
convert: cosim layout
	@start=$$(date +%s); \
	signoff sim signoff/ulutherm.toml convert --corner $(CORNER) --at temp=$(TEMP) -j 1 \
	    --out build/convert/$(CORNER)_$(TEMP) || exit 1; \
	echo "conversion at $(CORNER) and $(TEMP) C took $$(( $$(date +%s) - start )) s"

# CROSSED CORNERS
# Every transistor bench once at the corners of benches/crossings.toml, outside CI, the whole
# circuit at both ends of the temperature range and in the middle. The results are recorded in
# doc/crossings.md.
CROSSINGS := ff_hot_lowvdd,ss_cold_passlow,ff_hot_passhigh

crossings: logic cosim layout
	signoff sim benches/crossings.toml gain stab settle startup wake power pdcurrent \
	    --corner $(CROSSINGS) -j 3 --out build/crossings/blocks
	signoff sim benches/crossings.toml density --corner $(CROSSINGS) --at temp=0,35,70 -j 3 \
	    --out build/crossings/density
	signoff sim benches/crossings.toml convert --corner $(CROSSINGS) -j 3 \
	    --out build/crossings/convert

# TESTS
test: build/pydeps.stamp logic-test logic-test-gates
	$(PYTHON) -m pytest -q tests

build/pydeps.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

clean:
	rm -rf build
