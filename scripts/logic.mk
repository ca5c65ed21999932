LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/tune_ctrl.sv
LOGIC_KIT := $(PDK_ROOT)/ihp-sg13g2

.PHONY: logic-build logic-test logic-cosim logic-mapped $(LOGIC_BUILD)/tune_ctrl_vvp.sp

# BUILD

logic-build: $(LOGIC_BUILD)/tune_ctrl.vvp $(LOGIC_BUILD)/tune_ctrl_vvp.sp \
             $(LOGIC_BUILD)/tune_ctrl_mapped.v $(LOGIC_BUILD)/tune_ctrl_mapped.sp

$(LOGIC_BUILD):
	mkdir -p $@

$(LOGIC_BUILD)/tune_ctrl.vvp: $(LOGIC_RTL) | $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ $(LOGIC_RTL)

# Rewritten on every build, so that a moved tree gets its own absolute path
$(LOGIC_BUILD)/tune_ctrl_vvp.sp: | $(LOGIC_BUILD)
	printf '.param tune_ctrl_vvp="%s"\n' '$(abspath $(LOGIC_BUILD)/tune_ctrl.vvp)' > $@

$(LOGIC_BUILD)/tune_ctrl_mapped.v $(LOGIC_BUILD)/tune_ctrl_mapped.sp &: $(LOGIC_RTL) scripts/synth_tune_ctrl.tcl | $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth_tune_ctrl.tcl

# ICARUS TESTBENCHES
# The port-level testbench runs on the RTL and on the mapped netlist with the
# kit's cell models. Icarus warns about their specify blocks, so those
# messages go to a file.

LOGIC_CELL_VERILOG := $(LOGIC_KIT)/libs.ref/sg13g2_stdcell/verilog

$(LOGIC_BUILD)/tune_ctrl_tb.vvp: $(LOGIC_RTL) tests/logic/tune_ctrl_tb.sv | $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ $(LOGIC_RTL) tests/logic/tune_ctrl_tb.sv

$(LOGIC_BUILD)/tune_ctrl_ports_tb.vvp: $(LOGIC_RTL) tests/logic/tune_ctrl_ports_tb.sv | $(LOGIC_BUILD)
	iverilog -g2012 -Wall -o $@ $(LOGIC_RTL) tests/logic/tune_ctrl_ports_tb.sv

$(LOGIC_BUILD)/tune_ctrl_gate_tb.vvp: $(LOGIC_BUILD)/tune_ctrl_mapped.v tests/logic/tune_ctrl_ports_tb.sv
	iverilog -g2012 -o $@ $(LOGIC_CELL_VERILOG)/sg13g2_udp.v $(LOGIC_CELL_VERILOG)/sg13g2_stdcell.v \
	  $(LOGIC_BUILD)/tune_ctrl_mapped.v tests/logic/tune_ctrl_ports_tb.sv \
	  2> $(LOGIC_BUILD)/tune_ctrl_gate_tb.warnings || { cat $(LOGIC_BUILD)/tune_ctrl_gate_tb.warnings; exit 1; }

define logic_vvp_run
	vvp -n $(LOGIC_BUILD)/$(1).vvp > $(LOGIC_BUILD)/$(1).log 2>&1; status=$$?; \
	cat $(LOGIC_BUILD)/$(1).log; \
	test $$status -eq 0 && grep -qx PASS $(LOGIC_BUILD)/$(1).log
endef

logic-test: $(LOGIC_BUILD)/tune_ctrl_tb.vvp $(LOGIC_BUILD)/tune_ctrl_ports_tb.vvp $(LOGIC_BUILD)/tune_ctrl_gate_tb.vvp
	$(call logic_vvp_run,tune_ctrl_tb)
	$(call logic_vvp_run,tune_ctrl_ports_tb)
	$(call logic_vvp_run,tune_ctrl_gate_tb)

# NGSPICE RUNS
# Each run gets its own folder and start-up file. The sourcepath holds the
# kit's models, its standard-cell SPICE and the project root. Each deck
# bounds its own run by its transient span. One window of the mapped netlist
# takes far longer than the co-simulation, because every cell is simulated
# on transistors.

define logic_spice_run
	test -d '$(LOGIC_KIT)' || { echo 'no kit at $(LOGIC_KIT): set PDK_ROOT' >&2; exit 1; }
	rm -rf $(LOGIC_BUILD)/$(1) && mkdir -p $(LOGIC_BUILD)/$(1)
	printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' \
	  'osdi $(LOGIC_KIT)/libs.tech/ngspice/osdi/psp103.osdi' \
	  'osdi $(LOGIC_KIT)/libs.tech/ngspice/osdi/r3_cmc.osdi' \
	  'osdi $(LOGIC_KIT)/libs.tech/ngspice/osdi/mosvar.osdi' \
	  'setcs sourcepath = ( $$sourcepath $(LOGIC_KIT)/libs.tech/ngspice/models $(LOGIC_KIT)/libs.ref/sg13g2_stdcell/spice $(CURDIR) )' \
	  > $(LOGIC_BUILD)/$(1)/.spiceinit
	cd $(LOGIC_BUILD)/$(1) && { /usr/bin/time -f 'cpu_seconds = %U' -o time.log \
	  ngspice -b $(CURDIR)/tests/logic/$(1).sp > $(1).log 2>&1; \
	  status=$$?; grep -E '^(at |code at|frozen|forced|osc_out idle|logic_|failures|FAIL)' $(1).log; cat time.log; \
	  test $$status -eq 0 && grep -qx 'failures = 0' $(1).log; }
endef

logic-cosim: $(LOGIC_BUILD)/tune_ctrl.vvp $(LOGIC_BUILD)/tune_ctrl_vvp.sp
	$(call logic_spice_run,cosim_check)

logic-mapped: $(LOGIC_BUILD)/tune_ctrl_mapped.sp
	$(call logic_spice_run,mapped_window)
