# Weapex build, tests and sign-off

export IVERILOG_VPI_MODULE_PATH ?= /usr/local/lib/ngspice

CONFIG := signoff/weapex.toml
CORNER ?= tt

.PHONY: all test chain bench signoff layout layout-plot plots clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: build/sequencer.vvp build/gds/lna.gds

build/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# drawn amplifier core
layout: build/gds/lna.gds

build/gds/lna.gds: layout/lna.tcl
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) layout/lna.tcl > build/lna_magic.log 2>&1 || { tail -n 20 build/lna_magic.log; exit 1; }
	@test -s $@

layout-plot: build/gds/lna.gds
	$(PYTHON_EXE) layout/plot.py build/gds/lna.gds doc/plots/lna_layout.png

test:
	python3 -m pytest -q tests

# one bench at one corner while designing: make bench BENCH=train CORNER=ss_cold
chain: all
	signoff sim $(CONFIG) chain --corner $(CORNER)

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build

# datasheet plots from fresh tt runs (needs matplotlib); a missed row still leaves its data
plots: all
	for bench in chain train lna_ac; do signoff sim $(CONFIG) $$bench --corner tt || true; done
	python3 doc/plots/make_plots.py
