# VERILATOR MODEL FOR D_COSIM
NGSPICE_SCRIPTS ?= /usr/local/share/ngspice/scripts
COSIM_DIR := build/cosim
COSIM_WORK := $(COSIM_DIR)/work
COSIM_SOURCES := $(wildcard rtl/*.sv) tb/guelo_ctrl_cosim.sv
COSIM_FLAGS := --top-module guelo_ctrl_cosim --x-assign 0 --x-initial 0

cosim: $(COSIM_DIR)/guelo_ctrl_cosim.so

# The stock shim shifts a plain int, so vector bits above 31 alias onto low
# bits. vlnggen searches the working folder first, so a copy with 64-bit
# shifts placed there is compiled instead. A vector wider than 64 bits would
# be a Verilator wide word, which the shim cannot read, so the check below
# names every vector with its width.
$(COSIM_DIR)/guelo_ctrl_cosim.so: $(COSIM_SOURCES) mk/cosim.mk
	rm -rf $(COSIM_WORK) $@
	mkdir -p $(COSIM_WORK)
	cp -r $(NGSPICE_SCRIPTS)/src/ngspice $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(COSIM_WORK)/
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp >$(COSIM_WORK)/verilator_shim.cpp
	@test "$$(grep -c '(1 << ' $(COSIM_WORK)/verilator_shim.cpp)" = 0 || (echo "shim still has 32-bit shifts"; exit 1)
	cd $(COSIM_WORK) && ngspice $(NGSPICE_SCRIPTS)/vlnggen -- $(COSIM_FLAGS) $(abspath $(COSIM_SOURCES)) >vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@grep -q -- '-I\.\./\. ' $(COSIM_WORK)/vlnggen.log || (echo "vlnggen did not compile the local shim"; exit 1)
	@test "$$(grep -h VL_DATA $(COSIM_WORK)/_obj_dir/inputs.h)" = "VL_DATA(,din,31,0)" || (echo "cosim input vector is not din[31:0]"; exit 1)
	@test "$$(grep -h VL_DATA $(COSIM_WORK)/_obj_dir/outputs.h | paste -sd ' ')" = "VL_DATA(64,dout,35,0) VL_DATA(64,dline,57,0)" || (echo "cosim outputs are not dout[35:0] then dline[57:0]"; exit 1)
	@test -f $(COSIM_WORK)/.so || (cat $(COSIM_WORK)/vlnggen.log; exit 1)
	mv $(COSIM_WORK)/.so $@
