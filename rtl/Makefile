# Builds the logic's simulation images with Icarus Verilog, and the kit-cell include for benches.
# Run from the repository root:  make -f rtl/Makefile        (or: make -C rtl, same result)
# Outputs: build/rtl/*.vvp, build/kitcells.sp
ROOT     := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OUT      := $(ROOT)/build/rtl
IVERILOG ?= iverilog
IVFLAGS  := -g2012 -Wall
PDK_ROOT ?= /opt/pdk
KITNET   := $(PDK_ROOT)/asap7/netlist/asap7sc7p5t_28_R.sp
KITCELLS := HB1xp67_ASAP7_75t_R BUFx2_ASAP7_75t_R INVx1_ASAP7_75t_R

# The synthesisable logic, top first (rtl/README.md describes it).
CORE  := $(addprefix $(ROOT)/rtl/,alpcap_logic.sv seq.sv bandsearch.sv trim.sv finetrim.sv retrim.sv \
           lockdet.sv fcount.sv divcnt.sv mash111.sv sync2.sv rstsync.sv)
PLANT := $(ROOT)/tests/rtl/plant.sv
TESTS := $(notdir $(basename $(wildcard $(ROOT)/tests/rtl/tb_*.sv)))
VERILATOR ?= verilator

.PHONY: all tests lint kitcells clean
all: $(OUT)/alpcap_cosim.vvp $(ROOT)/build/kitcells.sp
tests: $(TESTS:%=$(OUT)/%.vvp)
kitcells: $(ROOT)/build/kitcells.sp

# The d_cosim top: alpcap_cosim must be the only root module (ivlng takes the first).
$(OUT)/alpcap_cosim.vvp: $(ROOT)/rtl/alpcap_cosim.sv $(CORE)
	@mkdir -p $(OUT)
	$(IVERILOG) $(IVFLAGS) -s alpcap_cosim -o $@ $^

$(OUT)/tb_alpcap_cosim.vvp: $(ROOT)/tests/rtl/tb_alpcap_cosim.sv $(ROOT)/rtl/alpcap_cosim.sv $(CORE)
	@mkdir -p $(OUT)
	$(IVERILOG) $(IVFLAGS) -s tb_alpcap_cosim -o $@ $^

# Benches of single blocks and of the whole logic (the plant is a test-only stand-in for the loop).
$(OUT)/tb_%.vvp: $(ROOT)/tests/rtl/tb_%.sv $(PLANT) $(CORE)
	@mkdir -p $(OUT)
	$(IVERILOG) $(IVFLAGS) -s tb_$* -o $@ $^

# Verilator's lint with every warning, on the synthesisable logic (the model Verilates the same top).
lint: $(CORE)
	$(VERILATOR) --lint-only -Wall --top-module alpcap_logic $(CORE)

# Only the named cells (and their PM_<cell>% parasitic subcircuits) from the kit netlist,
# M devices renamed N (OSDI BSIM-CMG instances), W= and the $-comments dropped.
$(ROOT)/build/kitcells.sp: $(ROOT)/tools/kitcells.sh $(KITNET) $(ROOT)/rtl/Makefile
	@mkdir -p $(dir $@)
	$(ROOT)/tools/kitcells.sh $(KITNET) $@ $(KITCELLS)

clean:
	rm -rf $(OUT) $(ROOT)/build/kitcells.sp
