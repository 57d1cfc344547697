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

CORE   := loop looptext rc locktimer
CORE_O := $(CORE:%=$(OUT)/%.o)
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

$(OUT)/pllsim: $(OUT)/pllsim_main.o $(CORE_O)
	$(CXX) $(CXXFLAGS) $^ -o $@

clean:
	rm -rf $(OUT)
