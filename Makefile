PYTHON ?= python3
ZITRIM = $(PYTHON) -m zitrim.cli
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
CELLS := $(filter-out template,$(basename $(notdir $(wildcard cells/*.toml))))
JOBS ?= $(shell nproc)
STAGE = @start=$$(date +%s) && $(MAKE) --no-print-directory $(1) && echo "stage $(1): $$(( $$(date +%s) - start )) s"

.PHONY: library views install test unit library-tests signoff review-cases clean

# LIBRARY

library:
	$(ZITRIM) template
	$(ZITRIM) size
	$(ZITRIM) layout
	$(ZITRIM) lef
	$(SIGNOFF) extract signoff/zitrim.toml $(CELLS)
	$(ZITRIM) characterise --jobs $(JOBS)

# Committed copies of the generated views. Sign-off compares each with its build/ copy, so CI never runs this.
views:
	cp build/template.toml cells/template.toml
	cp build/cdl/*.cdl cdl/
	cp build/lef/*.lef lef/
	mkdir -p lib verilog
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# TESTS AND SIGN-OFF

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

unit:
	$(PYTHON) -m pytest -q -m "not library"

# Tests of what make library has just built
library-tests:
	$(PYTHON) -m pytest -q -m library

test:
	$(call STAGE,install)
	$(call STAGE,unit)
	$(call STAGE,library)
	$(call STAGE,library-tests)
	$(call STAGE,signoff)

signoff:
	$(SIGNOFF) run -v signoff/zitrim.toml

# STUDIES OUTSIDE CI

review-cases:
	$(PYTHON) benches/review/run.py

clean:
	rm -rf build
