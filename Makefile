# demure-bridge

VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# signoff runs the benches' scripts as python3, so the environment comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: test unit signoff bench sim fullscale match checks method-check crossings

# unit tests of the measurement code, then every sign-off configuration
test: unit signoff

# Python environment from requirements.txt
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

unit: $(VENV)/ready
	python3 -m pytest -q tests

signoff: $(VENV)/ready
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

# one bench at one corner while designing, for example make bench BENCH=ota1_ac CORNER=ss_hot
BENCH ?= ota1_ac
CORNER ?= tt
bench: $(VENV)/ready
	signoff sim signoff/demure_bridge.toml $(BENCH) --corner $(CORNER)

# whole circuit at tt on a -6 dBFS sine, written to doc/waves_tt.png
sim: $(VENV)/ready
	signoff sim signoff/demure_bridge.toml wave --corner tt

# full-scale stream, +1 then -1, recorded outside CI, for example make fullscale CORNER=ss_hot
fullscale: $(VENV)/ready
	signoff sim signoff/demure_bridge.toml fullscale --corner $(CORNER)

# ota1 offset and P/N mismatch on 40 fixed-seed samples at tt, outside CI
match: $(VENV)/ready
	signoff sim signoff/demure_bridge.toml int1_match --corner tt --samples 40

# block checks at tt, outside CI
checks: $(VENV)/ready
	for bench in clkgen_timing state_logic_check guard_check int2_step bridge_power; do \
		signoff sim signoff/demure_bridge.toml $$bench --corner tt || exit $$?; \
	done

# loop runs under the chosen integration settings, perturbed, and against reltol = 1e-5, outside CI
method-check: $(VENV)/ready
	for corner in tt ss_hot ss_cold ff_cold; do \
		signoff sim signoff/demure_bridge.toml method_check --corner $$corner || exit $$?; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside CI
# Every bench runs even when one before it fails, and the target fails at the end. Three runs at a
# time leave the rest of the machine to other jobs.
CROSSINGS := ff_hot_low,ss_cold_high,ff_wcs,ss_bcs
crossings: $(VENV)/ready
	status=0; \
	for bench in ota1_ac ota2_ac int2_step cmp_offset bridge_ron bridge_nov clkgen_timing state_logic_check guard_check bridge_power; do \
		samples=; \
		if [ $$bench = cmp_offset ]; then samples="--samples 5"; fi; \
		echo "== crossings $$bench"; \
		signoff sim benches/crossings.toml $$bench --corner $(CROSSINGS) $$samples -j 3 --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status
