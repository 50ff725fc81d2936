PYTHON ?= python3
# a failing step before a pipe (design_point.py | tee) fails the recipe
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
export TMPDIR := /tmp

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DECODER := build/trim_decoder/trim_decoder.spice
CORE_GDS := build/layout/thermo_core.gds

.PHONY: all decoder layout layout_png tables transfer typical crossings skew test signoff check clean

all: decoder

decoder: $(DECODER)

$(DECODER): rtl/trim_decoder.sv rtl/trim_decoder.tcl tools/decoder_spice.py tools/netlist_text.py
	mkdir -p build/trim_decoder
	yosys -q -c rtl/trim_decoder.tcl -l build/trim_decoder/yosys.log
	$(PYTHON) tools/decoder_spice.py build/trim_decoder/trim_decoder.json \
	    $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice $@

# the script takes a second, so the core is always redrawn and a patched copy never keeps a stale GDS
layout:
	$(PYTHON) layout/thermo_core.py $(CORE_GDS)

layout_png: layout
	klayout -zz -r layout/draw_png.py -rd gds=$(CORE_GDS) -rd png=doc/thermo_core_layout.png

# device tables and the design point
tables:
	$(PYTHON) tools/gmid.py --out build/tables
	$(PYTHON) tools/design_point.py --tables build/tables | tee build/tables/design_point.txt
	$(PYTHON) tools/plot_vs.py --tables build/tables --output doc/vs_temperature.png

# constants of the nominal lines in benches/transfer.inc
transfer: decoder
	signoff sim benches/blocks/channel.toml transfer_fit --corner tt

# the main job: the whole channel at typical
typical: decoder layout
	signoff sim signoff/thermo.toml function --corner tt

# block benches at the crossing corners of benches/blocks/crossings.toml, one run at a time;
# CROSSINGS="core_loop --corner slow_hot" narrows it to some benches and corners
crossings: decoder
	$(PYTHON) benches/blocks/crossings.py benches/blocks/crossings.toml $(CROSSINGS)

# lvt threshold drift against the standard devices at tt, 30 seeds on the extracted core, three runs at a time
skew: decoder layout
	$(PYTHON) benches/blocks/skew.py --out build/skew -j 3

test:
	cd tests && $(PYTHON) -m pytest -q

# every configuration runs even when one fails, so a failing channel never hides the core's verdict
signoff: decoder layout
	@status=0; for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || status=1; done; exit $$status

check: decoder layout test signoff

clean:
	rm -rf build
