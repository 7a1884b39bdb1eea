# demure-bridge

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff sim fullscale match checks

# unit tests of the measurement code, then every sign-off configuration
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit $$?; \
	done

# whole circuit at tt on a -6 dBFS sine, written to doc/waves_tt.png
sim:
	signoff sim signoff/demure_bridge.toml wave --corner tt

# full-scale stream, +1 then -1, recorded outside CI
fullscale:
	signoff sim signoff/demure_bridge.toml fullscale --corner tt

# ota1 offset and P/N mismatch on 40 fixed-seed samples at tt, outside CI
match:
	signoff sim signoff/demure_bridge.toml int1_match --corner tt --samples 40

# block checks at tt, outside CI
checks:
	for bench in clkgen_timing state_logic_check guard_check int2_step bridge_power; do \
		signoff sim signoff/demure_bridge.toml $$bench --corner tt || exit $$?; \
	done
