# hingecells build
PYTHON ?= python3
CONFIGS := signoff/primitives.toml signoff/multiplier.toml

.PHONY: all views test signoff clean

all:
	$(PYTHON) -m hingecells.build --out build

views: all
	$(PYTHON) -m hingecells.build --out build --views views

test:
	$(PYTHON) -m pytest tests

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
