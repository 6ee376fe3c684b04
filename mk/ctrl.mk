# Controller build, tests and synthesis

CTRL_RTL   := rtl/kloslope_ctrl.sv
CTRL_COSIM := sim/kloslope_ctrl_cosim.sv
CTRL_TB    := tests/ctrl/kloslope_ctrl_tb.sv
CTRL_DECK  := tests/ctrl/kloslope_ctrl_cosim.cir
CTRL_BUILD := build/ctrl
CTRL_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The RTL carries no timescale and takes the one of the file before it
CTRL_IVERILOG := iverilog -g2012 -Wall -Wno-timescale -I tests

.PHONY: ctrl-test ctrl-synth

# Build the d_cosim image
# ivlng takes the first top-level module it finds, so the wrapper must be
# the only root (-s). ngspice lowers the case of the path in sim_args, so
# the image path stays lower case.
$(CTRL_BUILD)/kloslope_ctrl.vvp: $(CTRL_COSIM) $(CTRL_RTL)
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s kloslope_ctrl_cosim -o $@ $(CTRL_COSIM) $(CTRL_RTL)

# Build the testbench
$(CTRL_BUILD)/kloslope_ctrl_tb.vvp: $(CTRL_TB) $(CTRL_RTL)
	@mkdir -p $(@D)
	$(CTRL_IVERILOG) -s kloslope_ctrl_tb -o $@ $(CTRL_TB) $(CTRL_RTL)

# Run the testbench, then the d_cosim deck from the repository root
# ivlng waits for ever when it cannot open its image, so ngspice runs
# under a timeout.
ctrl-test: $(CTRL_BUILD)/kloslope_ctrl_tb.vvp $(CTRL_BUILD)/kloslope_ctrl.vvp
	vvp -n $(CTRL_BUILD)/kloslope_ctrl_tb.vvp
	sed 's|\$$ROOT|.|g' $(CTRL_DECK) > $(CTRL_BUILD)/kloslope_ctrl_cosim.cir
	timeout 600 ngspice -b $(CTRL_BUILD)/kloslope_ctrl_cosim.cir

# Synthesise and map to sky130_fd_sc_hd
# The clock-gate latch must be the only latch, and no cell may stay unmapped.
ctrl-synth: $(CTRL_RTL)
	@test -f $(CTRL_LIB) || { echo "liberty not found, is PDK_ROOT set?"; exit 1; }
	@mkdir -p $(CTRL_BUILD)
	yosys -q -l $(CTRL_BUILD)/synth.log -p " \
		read_liberty -lib $(CTRL_LIB); \
		read_slang $(CTRL_RTL); \
		synth -top kloslope_ctrl; \
		select -assert-count 1 t:\$$_DLATCH*; \
		select -assert-none t:\$$_SR_*; \
		dfflibmap -dont_use *lpflow* -liberty $(CTRL_LIB); \
		abc -liberty $(CTRL_LIB) -dont_use *lpflow*; \
		opt_clean; \
		check -assert; \
		select -assert-none t:\$$_*; \
		select -assert-count 1 t:sky130_fd_sc_hd__dlxtn_*; \
		tee -o $(CTRL_BUILD)/synth_stat.txt stat -liberty $(CTRL_LIB); \
		write_verilog -noattr $(CTRL_BUILD)/kloslope_ctrl_netlist.v"
	@grep -E "Chip area|cells$$" $(CTRL_BUILD)/synth_stat.txt
