# hingecells build
#
# make          builds every view into build/ (gds, spice, lef)
# make test     runs the tests
# make views    rebuilds the committed netlists and LEF under views/
# make checks   checks guard ring connectivity, resistor head contacts, rings around devices and dummies
# make budget   prints the multiplier budget for each candidate topology
# make signoff  runs signoff on every configuration

SHELL := /bin/bash
BASE_PYTHON ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/multiplier.toml

.PHONY: all views test checks layout-check budget signoff clean

all: $(PYTHON)
	$(PYTHON) -m hingecells.build --out build

views: $(PYTHON)
	$(PYTHON) -m hingecells.build --out build --views views

test: $(PYTHON)
	$(PYTHON) -m pytest tests

# Check what signoff's lvs cannot see: ring connectivity of every ringed cell and resistor head contacts
RINGS := guard_ring ring 1 guard_ring_n ring 1 \
	triode_unit b 1 triode_unit_p b 1 triode_unit_min b 1 triode_unit_f3 b 1 triode_unit_f4 b 1 \
	triode_unit_p_min b 1 triode_unit_p_f2 b 1 \
	res_string sub 1 res_string_min sub 1 res_string_w2p85 sub 1 \
	triode_tile b 4 triode_tile_mirrored b 4 triode_tile_p b 4 triode_tile_p_mirrored b 4 \
	triode_tile_bare b 1 triode_tile_bare_mirrored b 1 triode_tile_p_bare b 1 triode_tile_p_bare_mirrored b 1 \
	unit_array b 1 matched_pair b 1 matched_pair_n b 1 mirror_simple b 1 mirror_simple_p b 1 \
	guard_ring_min ring 1 guard_ring_max ring 1 guard_ring_n_min ring 1 guard_ring_n_max ring 1 \
	triode_unit_max b 1 triode_unit_p_max b 1 triode_tile_bare_min b 1 triode_tile_max b 8 triode_tile_bare_max b 1 \
	unit_array_min b 1 unit_array_max b 1 matched_pair_min b 1 matched_pair_max b 1 matched_pair_n_max b 1 \
	mirror_simple_min b 1 mirror_simple_max b 1 mirror_simple_p_max b 1 res_string_max sub 1

checks: layout-check
	$(PYTHON) -m hingecells.layout.rings $$(printf 'build/gds/%s.gds %s %s ' $(RINGS))
	$(PYTHON) -m hingecells.layout.heads build/gds/res_string*.gds

# Print every budget row at every corner; fails when the device data or the array figures are missing or garbled
budget: $(PYTHON)
	$(PYTHON) -m hingecells.analysis

# Check that every device sits in a closed ring of its kind tied to a pin, and that arrays carry dummies
ARRAYS := unit_array matched_pair matched_pair_n mirror_simple mirror_simple_p mirror_class_ab \
	unit_array_min unit_array_max matched_pair_min matched_pair_max matched_pair_n_max \
	mirror_simple_min mirror_simple_max mirror_simple_p_max mirror_class_ab_min mirror_class_ab_max

layout-check: all
	$(PYTHON) -m hingecells.check build/gds/*.gds
	$(PYTHON) -m hingecells.check --dummies $(ARRAYS:%=build/gds/%.gds)

# Run every configuration, then print each verdict, and fail if any run failed
signoff: all
	@status=0; verdicts=""; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config | tee build/signoff-verdict.txt; \
		code=$${PIPESTATUS[0]}; [ "$$code" -eq 0 ] || status=1; \
		verdicts="$$verdicts$$config: $$(tail -n 1 build/signoff-verdict.txt)\n"; \
	done; \
	printf "\n== verdicts\n$$verdicts"; exit $$status

# Install the package and its test tools into a virtual environment
$(PYTHON): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet --upgrade pip
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

clean:
	rm -rf build
