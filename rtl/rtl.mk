# rtl/rtl.mk: builds of the PYRAC encoder RTL. A fragment: the project
# Makefile includes it; on its own, run from the project root as
#   make -f rtl/rtl.mk rtl        the Icarus image for ngspice's d_cosim
#   make -f rtl/rtl.mk rtl-synth  yosys synthesis, failing on any latch

# The image must come from the Icarus release of the libvvp that ngspice's
# d_cosim loads (/usr/local/lib/ngspice/libvvp.so, 13.0 on this machine, the
# iverilog first on PATH): ngspice refuses an image from /usr/bin/iverilog
# (12.0) with "VVP input file 12.0 can not be run with run time version 13.0".
IVERILOG ?= iverilog
YOSYS    ?= yosys

RTL_DIR   := rtl
RTL_BUILD := build/rtl
RTL_SRC   := $(RTL_DIR)/pyrac_encoder.sv $(RTL_DIR)/pyrac_encoder_cosim.sv
RTL_VVP   := $(RTL_BUILD)/pyrac_encoder.vvp

.PHONY: rtl rtl-synth

rtl: $(RTL_VVP)

# Top is the one-vector wrapper that d_cosim drives (benches/encoder_cosim.inc).
$(RTL_VVP): $(RTL_SRC) $(RTL_DIR)/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s pyrac_encoder_cosim -o $@ $(RTL_SRC)

# Generic synthesis of the encoder alone; the select fails if a latch is inferred.
rtl-synth: $(RTL_DIR)/pyrac_encoder.sv
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/pyrac_encoder_synth.log -p 'read_slang $<; synth -top pyrac_encoder; select -assert-none t:$$dlatch* t:$$_DLATCH*; check -assert; tee -o $(RTL_BUILD)/pyrac_encoder_stat.txt stat'
