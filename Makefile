# demure-bridge

VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff runs the benches' scripts as python3, so the environment comes first on PATH
# Every target that simulates int1_core first draws and extracts it (make pex).
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test unit signoff bench sim fullscale match checks method-check crossings layout pex layout-png \
	qsum q-delay qsum-params guard-runs

# unit tests of the measurement code, then every sign-off configuration
test: unit signoff

# Python environment from requirements.txt
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

unit: $(VENV)/ready
	python3 -m pytest -q tests

# the configurations run side by side, and their reports print in turn
signoff: $(VENV)/ready pex
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/logs/$$name.status; \
		( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# one bench at one corner while designing, for example make bench BENCH=ota1_ac CORNER=ss_hot
BENCH ?= ota1_ac
CORNER ?= tt
bench: $(VENV)/ready pex
	signoff sim signoff/demure_bridge.toml $(BENCH) --corner $(CORNER)

# whole circuit at tt on a -6 dBFS sine, written to doc/waves_tt.png
sim: $(VENV)/ready pex
	signoff sim signoff/demure_bridge.toml wave --corner tt

# full-scale stream, +1 then -1, recorded outside CI, for example make fullscale CORNER=ss_hot
fullscale: $(VENV)/ready pex
	signoff sim signoff/demure_bridge.toml fullscale --corner $(CORNER)

# ota1 offset and P/N mismatch on 40 fixed-seed samples at tt, outside CI
match: $(VENV)/ready pex
	signoff sim signoff/demure_bridge.toml int1_match --corner tt --samples 40

# block checks at tt, outside CI
checks: $(VENV)/ready pex
	for bench in clkgen_timing state_logic_check guard_check int2_step bridge_power; do \
		signoff sim signoff/demure_bridge.toml $$bench --corner tt || exit $$?; \
	done

# the guard's runs (CLK stopped, test mode) and the DC supply rejection on the whole circuit at tt, outside CI
guard-runs: $(VENV)/ready pex
	signoff sim signoff/demure_bridge.toml guard_loop --corner tt

# loop runs under the chosen integration settings, perturbed, and against reltol = 1e-5, outside CI
method-check: $(VENV)/ready pex
	for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim signoff/demure_bridge.toml method_check --corner $$corner || exit $$?; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# Every bench runs even when one before it fails, and the target fails at the end. Three runs at a
# time leave the rest of the machine to other jobs.
CROSSINGS := ff_hot_low,ss_cold_high,ff_wcs,ss_bcs
crossings: $(VENV)/ready pex
	status=0; \
	for bench in ota1_ac ota2_ac int2_step cmp_offset bridge_ron bridge_nov clkgen_timing state_logic_check guard_check bridge_power; do \
		samples=; \
		if [ $$bench = cmp_offset ]; then samples="--samples 5"; fi; \
		echo "== crossings $$bench"; \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) $$samples -j 3 --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

# production test logic: self-checking bench on the loop model, reset test and stock flow (about 1.5 minutes)
qsum: $(VENV)/ready
	signoff sim signoff/demure_bridge.toml qsum_bench qsum_reset qsum_flow

# Q pin delays at every corner, whose spread the qsum bench and its constraints use, outside CI
q-delay: $(VENV)/ready
	signoff sim signoff/demure_bridge.toml q_delay --corner tt,ss_hot,ss_cold,ff_cold -j 4

# loop model parameters of the qsum bench, from model_audio's characterisation at tt, outside CI
# model_audio's own rows may miss at tt, so its exit status is ignored and the parameters are
# read from its log, which fails on any that is missing.
qsum-params: $(VENV)/ready pex
	-signoff sim signoff/demure_bridge.toml model_audio --corner tt --out build/qsum_params
	python3 -m qsum.params build/qsum_params/spec/model_audio/tt/command.log tt tests/cases/model_tt.txt

# int1_core layout: Magic draws it from the kit's generators into build/layout, then the
# resistor marks that Magic leaves out go into the GDS
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
layout:
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1_core.tcl < /dev/null > build/layout/magic.log 2>&1
	grep '^int1_core:' build/layout/magic.log
	$(PYTHON_EXE) layout/resistor_marks.py build/layout/int1_core.gds

# extracted netlist of the core (capacitance only), reduced for simulation (layout/reduce_pex.py):
# the benches simulate build/layout/int1_core_pex.spice
pex: $(VENV)/ready layout
	signoff extract layout/extract.toml int1_core > build/layout/extract.log
	python3 layout/reduce_pex.py build/extracted/int1_core.spice build/layout/int1_core_pex.spice

# layout picture for the documentation
layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py build/layout/int1_core.gds doc/int1_core_layout.png
