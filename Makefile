# outline-cells build and tests

PYTHON ?= python3
RECIPES := $(wildcard primitives/*.toml)
LAYOUTS := $(RECIPES:primitives/%.toml=build/gds/%.gds)
LIBRARY := $(wildcard outline_cells/*.py)
CONFIGS := signoff/primitives.toml

.PHONY: all layouts test unit check signoff bench clean

all: layouts

layouts: $(LAYOUTS)

build/gds/%.gds: primitives/%.toml $(LIBRARY)
	$(PYTHON) -m outline_cells build $< --out build/gds

test: unit check signoff

unit:
	$(PYTHON) -m pytest -v tests

# Check every built primitive's centroids, rings and dummies; report them all before failing
check: layouts
	@status=0; for recipe in $(RECIPES); do \
	  $(PYTHON) -m outline_cells check build/gds/$$(basename $$recipe .toml).gds $$recipe || status=1; \
	done; exit $$status

# Run every configuration whole; a FAIL stops the test
signoff: layouts
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "== $$config took $$(( $$(date +%s) - start )) s"; \
	done

bench: layouts
	$(PYTHON) tools/bench.py $(RECIPES)

clean:
	rm -rf build
