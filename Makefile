# hingecells build
#
# make          builds every view into build/ (gds, spice, lef)
# make test     runs the tests
# make views    rebuilds the committed netlists and LEF under views/
# make checks   checks guard ring connectivity and resistor head contacts
# make signoff  runs signoff on every configuration

BASE_PYTHON ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
CONFIGS := signoff/primitives.toml signoff/multiplier.toml

.PHONY: all views test checks signoff clean

all: $(PYTHON)
	$(PYTHON) -m hingecells.build --out build

views: $(PYTHON)
	$(PYTHON) -m hingecells.build --out build --views views

test: $(PYTHON)
	$(PYTHON) -m pytest tests

# Check what signoff's lvs cannot see: device-free guard rings and resistor head contacts
checks: all
	$(PYTHON) -m hingecells.layout.rings build/gds/guard_ring.gds ring build/gds/guard_ring_n.gds ring
	$(PYTHON) -m hingecells.layout.heads build/gds/res_string*.gds

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# Install the package and its test tools into a virtual environment
$(PYTHON): pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet --upgrade pip
	PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet -e ".[test]"
	touch $(PYTHON)

clean:
	rm -rf build
