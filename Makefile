PYTHON ?= python3
# a failing step before a pipe (design_point.py | tee) fails the recipe
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DECODER := build/trim_decoder/trim_decoder.spice
CORE_GDS := build/layout/thermo_core.gds
MODEL := build/model/thermo_channel.osdi
CONTROL := build/slope_control/slope_control.spice
COSIM := build/slope_control/slope_control.vvp

.PHONY: all decoder control model logic control_logic layout layout_png capm_rule datasheet_plots tables transfer typical crossings flow skew test signoff check bench_times clean

all: decoder control model

decoder: $(DECODER)

$(DECODER): rtl/trim_decoder.sv rtl/trim_decoder.tcl tools/decoder_spice.py tools/netlist_text.py tools/wire_loads.py
	mkdir -p build/trim_decoder
	yosys -q -c rtl/trim_decoder.tcl -l build/trim_decoder/yosys.log
	$(PYTHON) tools/decoder_spice.py build/trim_decoder/trim_decoder.json \
	    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

# the converter's control logic: gate netlist as SPICE, and the compiled RTL that d_cosim runs in the benches
control: $(CONTROL) $(COSIM)

$(CONTROL): rtl/slope_control.sv rtl/slope_control.tcl tools/decoder_spice.py tools/netlist_text.py tools/wire_loads.py
	mkdir -p build/slope_control
	yosys -q -c rtl/slope_control.tcl -l build/slope_control/yosys.log
	$(PYTHON) tools/decoder_spice.py build/slope_control/slope_control.json \
	    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@ --top slope_control

$(COSIM): rtl/slope_control.sv
	mkdir -p build/slope_control
	iverilog -g2012 -o $@ rtl/slope_control.sv

model: $(MODEL)

$(MODEL): model/thermo_channel.va
	mkdir -p build/model
	openvaf model/thermo_channel.va -o $@ >/dev/null

# decoder testbench and reset test in Icarus, on the RTL and the gate netlist (logs in build/logic)
logic: decoder
	$(PYTHON) benches/logic/run_logic.py

# the same for the converter's control logic (logs in build/logic_control)
control_logic: control
	$(PYTHON) benches/logic/run_control.py

# the script takes a second, so the core is always redrawn and a patched copy never keeps a stale GDS
layout:
	$(PYTHON) layout/thermo_core.py $(CORE_GDS)

layout_png: layout
	klayout -zz -r layout/draw_png.py -rd gds=$(CORE_GDS) -rd png=doc/thermo_core_layout.png

# capm.10 from the kit's older KLayout deck, which the sign-off's DRC does not carry
capm_rule: layout
	$(PYTHON) tools/capm_rule.py $(CORE_GDS)

# the datasheet's curves from the run folders of a sign-off run; RUNS names another run
RUNS ?= build/signoff/thermo/spec
datasheet_plots:
	$(PYTHON) tools/plot_datasheet.py --runs $(RUNS) --output doc

# device tables and the design point
tables:
	$(PYTHON) tools/gmid.py --out build/tables
	$(PYTHON) tools/design_point.py --tables build/tables | tee build/tables/design_point.txt
	$(PYTHON) tools/plot_vs.py --tables build/tables --output doc/vs_temperature.png

# constants of the nominal lines in benches/transfer.inc
transfer: decoder
	signoff sim benches/blocks/channel.toml transfer_fit --corner tt

# the main job: the whole channel at typical, then one on-demand conversion from sleep at 37 C,
# which prints its code and the temperature it reads
typical: decoder control layout
	signoff sim signoff/thermo.toml function --corner tt
	signoff sim signoff/thermo.toml convert --corner tt --at reading=0

# block benches at the crossing corners of benches/blocks/crossings.toml, one run at a time;
# CROSSINGS="core_loop --corner slow_hot" narrows it to some benches and corners
crossings: decoder
	$(PYTHON) benches/blocks/crossings.py benches/blocks/crossings.toml $(CROSSINGS)

# the trim decoder through the stock OpenROAD flow, in build/flow
flow: decoder
	$(PYTHON) -B flow/run_flow.py

# lvt threshold drift against the standard devices at tt, 30 seeds on the extracted core, three runs at a time
skew: decoder layout
	$(PYTHON) benches/blocks/skew.py --out build/skew -j 3

test:
	cd tests && $(PYTHON) -m pytest -q

# every configuration runs even when one fails, so a failing channel never hides the core's verdict;
# they run side by side, so the core's short run finishes inside the channel's
signoff: decoder control model layout
	@mkdir -p build/logs; status=0; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); signoff run $$config > build/logs/signoff_$$name.log 2>&1 & \
	  echo "$$! $$config"; done > build/logs/signoff_jobs; \
	while read pid config; do wait $$pid || status=1; done < build/logs/signoff_jobs; \
	for config in $(CONFIGS); do echo "== $$config"; cat build/logs/signoff_$$(basename $$config .toml).log; done; \
	exit $$status

check: decoder control model layout test capm_rule signoff

# seconds and gmin-stepping fallbacks of every simulation of the last sign-off run
bench_times:
	$(PYTHON) tools/bench_times.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

clean:
	rm -rf build
