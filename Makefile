# outline-cells build and tests

PYTHON ?= python3
RECIPES := $(wildcard primitives/*.toml)
LAYOUTS := $(RECIPES:primitives/%.toml=build/gds/%.gds)
LIBRARY := $(wildcard outline_cells/*.py)
CONFIGS := signoff/primitives.toml

.PHONY: all layouts test unit signoff bench clean

all: layouts

layouts: $(LAYOUTS)

build/gds/%.gds: primitives/%.toml $(LIBRARY)
	$(PYTHON) -m outline_cells build $< --out build/gds

test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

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
