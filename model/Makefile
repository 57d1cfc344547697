# pllsim: the ALPCAP loop model (C++17), its GoogleTest tests, and the Verilated logic it wraps.
# Run from the repository root:  make -f model/Makefile [pllsim|tests|check]
#   build/model/pllsim        the simulator and the loop-text command (pllsim loop FILE)
#   build/model/model_tests   GoogleTest: loop figures, filter, lock timer
# g++ with -O2 and no -march=native (kit-and-tools: gcc 12 miscompiles under it on some hosts).
ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
OUT    := $(ROOT)/build/model
CXX    ?= g++
CXXFLAGS := -std=c++17 -O2 -g -Wall -Wextra -I$(ROOT)/model -I/usr/include/eigen3
VERILATOR ?= verilator
VROOT  := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)

CORE   := loop looptext rc locktimer params engine
CORE_O := $(CORE:%=$(OUT)/%.o)
# The logic: every rtl/*.sv but the d_cosim top, Verilated with alpcap_logic as the top.
RTL    := $(filter-out $(ROOT)/rtl/alpcap_cosim.sv,$(wildcard $(ROOT)/rtl/*.sv))
VOBJ   := $(OUT)/vlogic
VLIB   := $(VOBJ)/Valpcap_logic__ALL.a
TESTS  := $(notdir $(basename $(wildcard $(ROOT)/tests/model/test_*.cpp)))

.PHONY: all pllsim tests check clean
all: pllsim tests
pllsim: $(OUT)/pllsim
tests: $(OUT)/model_tests
check: $(OUT)/model_tests
	$(OUT)/model_tests

$(OUT)/%.o: $(ROOT)/model/%.cpp $(wildcard $(ROOT)/model/*.hpp)
	@mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OUT)/t_%.o: $(ROOT)/tests/model/%.cpp $(wildcard $(ROOT)/model/*.hpp)
	@mkdir -p $(OUT)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(OUT)/model_tests: $(TESTS:%=$(OUT)/t_%.o) $(CORE_O)
	$(CXX) $(CXXFLAGS) $^ -lgtest -lgtest_main -pthread -o $@

$(VLIB): $(RTL) $(ROOT)/model/Makefile
	@rm -rf $(VOBJ) && mkdir -p $(VOBJ)
	$(VERILATOR) --cc --build -j 1 -O2 -Wno-fatal --no-timing --top-module alpcap_logic \
	  -Mdir $(VOBJ) -CFLAGS "-O2" $(RTL) > $(VOBJ)/verilator.log 2>&1 || { tail -30 $(VOBJ)/verilator.log; exit 1; }

$(OUT)/logic_verilated.o: $(ROOT)/model/logic_verilated.cpp $(ROOT)/model/logic.hpp $(VLIB)
	$(CXX) $(CXXFLAGS) -I$(VOBJ) -I$(VROOT)/include -I$(VROOT)/include/vltstd -c $< -o $@

$(OUT)/pllsim: $(OUT)/pllsim_main.o $(OUT)/bench.o $(OUT)/logic_verilated.o $(CORE_O) $(VLIB)
	$(CXX) $(CXXFLAGS) $(OUT)/pllsim_main.o $(OUT)/bench.o $(OUT)/logic_verilated.o $(CORE_O) \
	  $(VLIB) $(VOBJ)/libverilated.a -pthread -o $@

clean:
	rm -rf $(OUT)
