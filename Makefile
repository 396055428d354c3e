# ------------------------------------------------------------------
# Makefile : build, tests and sign-off of Bunquat
# ------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build
TOOLS    := tools/prbs.cpp tools/waveform.cpp tools/eye.cpp tools/decisions.cpp tools/spice.cpp
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup test check lane signoff pending plots channel-plot clean

all: $(BUILD)/bin/lane_bench $(BUILD)/bin/channel_check $(BUILD)/test/test_tools

# ==================================================================
# Programs
# ==================================================================

$(BUILD)/bin/lane_bench: bench/lane_bench.cpp $(TOOLS) $(wildcard tools/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools bench/lane_bench.cpp $(TOOLS) -o $@

$(BUILD)/bin/channel_check: tools/channel_check.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) tools/channel_check.cpp -o $@ -lfftw3 -lm

$(BUILD)/test/test_tools: tests/tools/test_tools.cpp $(TOOLS) $(wildcard tools/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools tests/tools/test_tools.cpp $(TOOLS) -o $@

# Debian packages the build and plots need, installed where missing
setup:
	@if ! command -v g++ >/dev/null || [ ! -f /usr/include/fftw3.h ] || ! command -v gnuplot >/dev/null; then \
	    apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends \
	        g++ make libfftw3-dev gnuplot-nox >/dev/null; fi

# ==================================================================
# Tests and sign-off
# ==================================================================

test: all
	$(BUILD)/test/test_tools tests/cases
	bash tests/cases/channel_check_test.sh $(BUILD)/bin/channel_check

pending:
	@echo "signoff/pending: open rows"
	@cat signoff/pending

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: setup
	$(MAKE) test pending signoff

lane: setup
	$(MAKE) all
	signoff sim signoff/bunquat.toml lane --corner tt

plots:
	gnuplot -e "run='$(BUILD)/signoff/bunquat/spec/lane/tt'" bench/plots.gp

channel-plot: all
	signoff sim signoff/bunquat.toml channel --corner tt --out $(BUILD)/signoff/channel
	gnuplot -e "run='$(BUILD)/signoff/channel/spec/channel/tt'" bench/channel_plot.gp

clean:
	rm -rf $(BUILD)
