# Weapex build, tests and sign-off

export IVERILOG_VPI_MODULE_PATH ?= /usr/local/lib/ngspice

CONFIG := signoff/weapex.toml
# The layout plot needs the klayout module; PYTHON_EXE names an interpreter that has it.
PYTHON_EXE ?= python3
CORNER ?= tt

.PHONY: all packages test logic flow chain bench signoff layout layout-plot crossings cancel diagnostics plots clean

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

all: build/weapex_logic.vvp build/gds/lna.gds build/weapex.osdi

build/weapex.osdi: model/weapex.va
	@mkdir -p build
	openvaf $< -o $@

LOGIC_RTL := rtl/sequencer.sv rtl/adaptive_threshold.sv rtl/weapex_logic.sv

build/weapex_logic.vvp: $(LOGIC_RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -s weapex_logic -o $@ $(LOGIC_RTL)

# drawn amplifier core
layout: build/gds/lna.gds

build/gds/lna.gds: layout/lna.tcl
	@mkdir -p build/gds
	@rm -f $@
	$(MAGIC) layout/lna.tcl > build/lna_magic.log 2>&1 || { tail -n 20 build/lna_magic.log; exit 1; }
	@test -s $@

layout-plot: build/gds/lna.gds
	$(PYTHON_EXE) layout/plot.py build/gds/lna.gds doc/plots/lna_layout.png

# Python packages of the measurements and tests, installed where missing
packages:
	@python3 -c 'import numpy, scipy, pytest' 2>/dev/null || \
		python3 -m pip install --quiet --root-user-action=ignore numpy scipy pytest

test: packages
	python3 -m pytest -q tests

# sequencer and adaptive threshold testbenches and the reset test in Icarus
logic:
	bash benches/logic.sh

# weapex_logic through the stock OpenROAD flow (needs FLOW_HOME)
flow:
	bash flow/run.sh

# one bench at one corner while designing: make bench BENCH=train CORNER=ss_cold
chain: packages all
	signoff sim $(CONFIG) chain --corner $(CORNER)

bench: packages all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: packages all
	signoff run $(CONFIG)

# crossings, outside CI and with mismatch off
CROSSINGS := field chain selftest overload startup detectors detector_loop lvl_trip lna_ac lna_op lna_noise lna_loop

crossings: packages all
	signoff sim crossings/weapex_crossings.toml $(CROSSINGS) --samples 0 -j 3 --out build/crossings | tee build/crossings.log
	python3 crossings/table.py build/crossings.log

# diagnostic, not a row: lna_ac with the pseudo-resistors' capacitance artefact cancelled
cancel: packages all
	signoff sim $(CONFIG) lna_op lna_ac --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/cancel
	python3 -m weapex.cancel build/cancel/spec

# level detector's kick, capacitances and currents in the adaptive mode, outside CI
diagnostics: packages all
	signoff sim diagnostics/weapex_diagnostics.toml comparator_load --corner tt,ss_cold,ff_hot -j 3 --out build/diag

clean:
	rm -rf build

# datasheet plots, each bench into its own folder under build/plots
# A missed spec row still leaves its waveforms, so only a missing file stops the script.
PLOT_RUNS := build/plots

plots: packages all
	python3 -c 'import matplotlib' || python3 -m pip install --quiet matplotlib
	for bench in lna_ac lna_noise; do \
		signoff sim $(CONFIG) $$bench --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out $(PLOT_RUNS)/$$bench || true; \
	done
	for bench in chain selftest model adaptive; do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 --out $(PLOT_RUNS)/$$bench || true; \
	done
	signoff sim $(CONFIG) overload --corner tt --at amp=0.25m,0.5m,1m,2m,4m,8m -j 3 --out $(PLOT_RUNS)/overload || true
	python3 doc/plots/make_plots.py $(PLOT_RUNS)
