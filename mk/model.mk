# Real-number model, its harness and the controller bench

MODEL_SOURCES := model/kloslope_model.sv rtl/kloslope_ctrl.sv
MODEL_TB      := model/kloslope_model_tb.sv
MODEL_BUILD   := build/model

# The RTL carries no timescale and takes the one of the model before it
MODEL_IVERILOG := iverilog -g2012 -Wall -Wno-timescale

# Verilator builds on two cores. The C++ takes -O2 over Verilator's default
# -Os, with which the harness ran about 40% longer.
MODEL_VERILATOR := verilator --binary --timing -Wall -O3 -CFLAGS -O2 --build-jobs 2

.PHONY: model-build logic

model-build: $(MODEL_BUILD)/kloslope_model_tb.vvp $(MODEL_BUILD)/kloslope_model_tb

# Build the harness in Icarus
$(MODEL_BUILD)/kloslope_model_tb.vvp: $(MODEL_SOURCES) $(MODEL_TB)
	@mkdir -p $(@D)
	$(MODEL_IVERILOG) -s kloslope_model_tb -o $@ $(MODEL_SOURCES) $(MODEL_TB)

# Build the harness in Verilator, with its objects in a folder of their own
$(MODEL_BUILD)/kloslope_model_tb: $(MODEL_SOURCES) $(MODEL_TB)
	@mkdir -p $(MODEL_BUILD)/verilator
	$(MODEL_VERILATOR) --top-module kloslope_model_tb --Mdir $(MODEL_BUILD)/verilator -o ../kloslope_model_tb \
		$(MODEL_SOURCES) $(MODEL_TB)

# Run the controller bench and the reset test
logic:
	bash benches/logic.sh
