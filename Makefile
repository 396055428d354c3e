# ------------------------------------------------------------------
# Makefile : build, tests and sign-off of Bunquat
# ------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD    := build
TOOLS    := tools/prbs.cpp tools/waveform.cpp tools/eye.cpp tools/decisions.cpp tools/spice.cpp
# bunquat.toml last, so that its verdict is signoff's last line
CONFIGS  := $(filter-out %.limits.toml signoff/bunquat.toml,$(wildcard signoff/*.toml)) signoff/bunquat.toml

# Verilated logic and the link model around it
VERILATOR      ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
RTL            ?= $(wildcard rtl/*.sv)
VERILATED      ?= $(BUILD)/verilated
VERILATED_LIBS := $(VERILATED)/libVbq_top.a $(VERILATED)/libverilated.a
LINK_SOURCES   := model/link_params.cpp model/link_model.cpp model/link_eye.cpp
MODEL_SOURCES  := $(LINK_SOURCES) model/link_harness.cpp model/link_cases.cpp
MODEL_LIB      := $(BUILD)/lib/libbqmodel.a
MODEL_FLAGS    := -Imodel -Itools -Ibench -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include \
                  -isystem $(VERILATOR_ROOT)/include/vltstd

.PHONY: all setup layout layout-plot flow test check lane signoff pending bench-cpu plots channel-plot crossed-corners \
        model-levels-check power-modes clean

all: $(BUILD)/bin/lane_bench $(BUILD)/bin/channel_check $(BUILD)/bin/netlist_merge $(BUILD)/test/test_tools \
     $(BUILD)/test/test_netlist_merge $(BUILD)/bin/model_bench $(BUILD)/bin/logic_bench $(BUILD)/test/test_model \
     $(BUILD)/test/test_characterise $(BUILD)/bin/delay_bench $(BUILD)/test/test_delay_table \
     $(BUILD)/bin/power_bench $(BUILD)/test/test_lane_deck $(BUILD)/bin/bench_cpu $(BUILD)/test/test_bench_cpu

# ==================================================================
# Programs
# ==================================================================

# The lane bench trains lane 0 on the model, so it links the model and the Verilated logic
LANE_SOURCES := bench/lane_bench.cpp bench/lane_deck.cpp bench/characterise.cpp

$(BUILD)/bin/lane_bench: $(LANE_SOURCES) bench/characterise.hpp bench/lane_deck.hpp $(MODEL_LIB) $(TOOLS) \
                         $(wildcard tools/*.hpp) $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) $(LANE_SOURCES) $(TOOLS) $(MODEL_LIB) $(VERILATED_LIBS) -pthread -o $@

# The power bench takes fixed codes, so it needs neither the model nor the logic
POWER_SOURCES := bench/power_bench.cpp bench/lane_deck.cpp bench/characterise.cpp

$(BUILD)/bin/power_bench: $(POWER_SOURCES) bench/lane_deck.hpp bench/characterise.hpp $(TOOLS) $(wildcard tools/*.hpp) \
                          $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools -Imodel -Ibench $(POWER_SOURCES) $(TOOLS) -pthread -o $@

$(BUILD)/bin/delay_bench: bench/delay_bench.cpp bench/delay_table.cpp bench/delay_table.hpp tools/spice.cpp tools/spice.hpp \
                         tools/cpu_time.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools -Ibench bench/delay_bench.cpp bench/delay_table.cpp tools/spice.cpp -pthread -o $@

$(BUILD)/bin/channel_check: tools/channel_check.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) tools/channel_check.cpp -o $@ -lfftw3 -lm

$(BUILD)/bin/netlist_merge: tools/netlist_merge.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) tools/netlist_merge.cpp -o $@

$(BUILD)/bin/bench_cpu: tools/bench_cpu.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) tools/bench_cpu.cpp -o $@

$(BUILD)/test/test_tools: tests/tools/test_tools.cpp tests/check.hpp $(TOOLS) $(wildcard tools/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools -Itests tests/tools/test_tools.cpp $(TOOLS) -o $@

# The test compiles the merge code itself, without its main
$(BUILD)/test/test_netlist_merge: tests/tools/test_netlist_merge.cpp tests/check.hpp tools/netlist_merge.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools -Itests tests/tools/test_netlist_merge.cpp -o $@

# The test compiles the reader itself, without its main
$(BUILD)/test/test_bench_cpu: tests/tools/test_bench_cpu.cpp tests/check.hpp tools/bench_cpu.cpp tools/cpu_time.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools -Itests tests/tools/test_bench_cpu.cpp -o $@

# ==================================================================
# Verilated logic and the link model
# ==================================================================

# The whole folder is remade, so no object of an older top survives
$(VERILATED)/libVbq_top.a: $(RTL)
	@test -n "$(RTL)" || { echo "no SystemVerilog in rtl/"; exit 1; }
	rm -rf $(VERILATED)
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 4 -O2 --x-assign 0 --x-initial 0 --top-module bq_top -Mdir $(VERILATED) \
	    -CFLAGS -O2 $(RTL)

$(VERILATED)/libverilated.a: $(VERILATED)/libVbq_top.a

$(BUILD)/obj/model/%.o: model/%.cpp $(VERILATED)/libVbq_top.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP $(MODEL_FLAGS) -c $< -o $@

$(MODEL_LIB): $(patsubst model/%.cpp,$(BUILD)/obj/model/%.o,$(MODEL_SOURCES))
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/bin/model_bench: bench/model_bench.cpp bench/characterise.cpp bench/characterise.hpp $(MODEL_LIB) \
                          $(TOOLS) $(wildcard tools/*.hpp) $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) bench/model_bench.cpp bench/characterise.cpp $(TOOLS) $(MODEL_LIB) \
	    $(VERILATED_LIBS) -pthread -o $@

$(BUILD)/bin/logic_bench: bench/logic_bench.cpp $(MODEL_LIB) $(TOOLS) $(wildcard tools/*.hpp) $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) bench/logic_bench.cpp $(TOOLS) $(MODEL_LIB) $(VERILATED_LIBS) -pthread -o $@

$(BUILD)/test/test_characterise: tests/characterise/test_characterise.cpp tests/check.hpp bench/characterise.cpp bench/characterise.hpp \
                                 $(TOOLS) $(wildcard tools/*.hpp) model/link_params.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools -Imodel -Ibench -Itests tests/characterise/test_characterise.cpp bench/characterise.cpp $(TOOLS) -pthread -o $@

$(BUILD)/test/test_delay_table: tests/bench/test_delay_table.cpp tests/check.hpp bench/delay_table.cpp bench/delay_table.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Ibench -Itests tests/bench/test_delay_table.cpp bench/delay_table.cpp -o $@

$(BUILD)/test/test_lane_deck: tests/bench/test_lane_deck.cpp tests/check.hpp bench/lane_deck.cpp bench/lane_deck.hpp \
                             $(TOOLS) $(wildcard tools/*.hpp) $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Itools -Imodel -Ibench -Itests tests/bench/test_lane_deck.cpp bench/lane_deck.cpp $(TOOLS) -o $@

# The model's eye and error-rate code, without the Verilated logic
$(BUILD)/test/test_model: tests/model/test_model.cpp tests/model/synthetic_link.hpp tests/check.hpp $(LINK_SOURCES) $(TOOLS) \
                          $(wildcard tools/*.hpp) $(wildcard model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -Itools -Itests -Itests/model tests/model/test_model.cpp $(LINK_SOURCES) $(TOOLS) -o $@

-include $(wildcard $(BUILD)/obj/model/*.d)

# ==================================================================
# Drawn input stage
# ==================================================================

# The extracted netlist has a device a finger; the benches simulate it with parallel fingers merged
PYTHON_EXE ?= python3

layout: $(BUILD)/extracted/rx_cgfe.merged.spice

# The decks that carry the wire resistances are prerequisites, so the check reruns when one changes
WIRE_DECKS := ip/rx/rx_lane.sp bench/rxfe.sp bench/wake.sp bench/strobe.sp bench/characterise.cpp

$(BUILD)/layout/rx_cgfe.gds: layout/rx_cgfe.py tests/layout/check_wires.py $(WIRE_DECKS)
	@mkdir -p $(dir $@)
	PYTHONPYCACHEPREFIX=$(abspath $(BUILD))/pycache $(PYTHON_EXE) layout/rx_cgfe.py $(dir $@) \
	    > $(BUILD)/layout/rx_cgfe.wires.txt
	cat $(BUILD)/layout/rx_cgfe.wires.txt
	python3 tests/layout/check_wires.py $(BUILD)/layout/rx_cgfe.wires.txt

$(BUILD)/extracted/rx_cgfe.spice: $(BUILD)/layout/rx_cgfe.gds ip/rx/rx_cgfe.sp
	signoff extract signoff/bunquat_cgfe.toml rx_cgfe -D merged= --out $(BUILD)/signoff/extract

$(BUILD)/extracted/rx_cgfe.merged.spice: $(BUILD)/extracted/rx_cgfe.spice $(BUILD)/bin/netlist_merge
	$(BUILD)/bin/netlist_merge $< $@

layout-plot: $(BUILD)/layout/rx_cgfe.gds
	$(PYTHON_EXE) layout/plot_layout.py $< doc/layout_rx_cgfe.png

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
	$(BUILD)/test/test_netlist_merge tests/cases
	$(BUILD)/test/test_model tests/cases
	$(BUILD)/test/test_characterise tests/cases
	$(BUILD)/test/test_delay_table tests/cases
	$(BUILD)/test/test_lane_deck tests/cases
	$(BUILD)/test/test_bench_cpu tests/cases
	bash tests/cases/channel_check_test.sh $(BUILD)/bin/channel_check
	bash tests/bench/wake_symbols_test.sh
	bash tests/logic/capture_test.sh
	$(PYTHON_EXE) tests/flow/test_figures.py

# The logic through the OpenROAD flow, outside sign-off (signoff runs it as the flow bench)
flow:
	flow/run.sh

pending:
	@echo "signoff/pending: open rows"
	@cat signoff/pending

signoff: all layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The flow bench prints no CPU line and may stop at its time limit, so only its line may be missing
check: setup
	$(MAKE) test pending signoff
	$(BUILD)/bin/bench_cpu --require --optional flow $(BUILD)/signoff/bunquat

# CPU seconds of each bench run of the last sign-off, fault reruns included
bench-cpu: $(BUILD)/bin/bench_cpu
	$(BUILD)/bin/bench_cpu $(BUILD)/signoff/bunquat

lane: setup
	$(MAKE) all layout
	signoff sim signoff/bunquat.toml lane --corner tt

plots:
	gnuplot -e "runs='$(BUILD)/signoff/bunquat/spec'" bench/plots.gp

channel-plot: all
	signoff sim signoff/bunquat.toml channel --corner tt --out $(BUILD)/signoff/channel
	gnuplot -e "run='$(BUILD)/signoff/channel/spec/channel/tt'" bench/channel_plot.gp

# Block benches at the crossed corners of process, supply, temperature and passives, outside CI
crossed-corners: all
	signoff sim bench/crossed/crossed.toml driver rxfe slicer wake delay_hold delay -j 1 --out $(BUILD)/crossed

# Supply power of the transistor lane at full rate, half speed and idle at tt, outside CI
power-modes: $(BUILD)/bin/power_bench layout
	signoff sim bench/power/power.toml power --corner tt -j 1 --out $(BUILD)/power

# The lane on codes trained by a model whose levels read 10 % high, outside CI: the threshold distance
# must exceed its limit while the model's eye error can stay within 20 %
model-levels-check:
	rm -rf $(BUILD)/model_levels && mkdir -p $(BUILD)/model_levels/copy
	git ls-files -z | xargs -0 tar -c | tar -x -C $(BUILD)/model_levels/copy
	cd $(BUILD)/model_levels/copy && patch -p1 < tests/model_checks/model_levels_high.patch && \
	    $(MAKE) build/bin/lane_bench layout
	-cd $(BUILD)/model_levels/copy && signoff sim signoff/bunquat.toml lane --corner tt --out ../run
	grep -E "^(threshold_distance_ratio|model_eye_error_pct|error_free_symbols) =" \
	    $(BUILD)/model_levels/run/spec/lane/tt/command.log
	awk '/^threshold_distance_ratio =/ { read = 1; caught = $$3 > 0.25 } \
	    END { if (!read) { print "no threshold distance"; exit 1 } \
	          if (!caught) { print "not caught: threshold distance within 0.25"; exit 1 } \
	          print "caught: threshold distance over 0.25" }' $(BUILD)/model_levels/run/spec/lane/tt/command.log

clean:
	rm -rf $(BUILD)
