PYTHON ?= python3
ZITRIM = $(PYTHON) -m zitrim.cli
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk
CELLS := $(filter-out template,$(basename $(notdir $(wildcard cells/*.toml))))
# Every cell is sized and folded, but only those whose description names a PCell are drawn
DRAWN := $(basename $(notdir $(shell grep -l '^pcell *=' $(wildcard cells/zt_*.toml))))
DRAWN_NEIGHBOURS := $(shell sed -n 's/^neighbour *= *"\(.*\)"/\1/p' $(DRAWN:%=cells/%.toml))
JOBS ?= $(shell nproc)
STAGE = @start=$$(date +%s) && $(MAKE) --no-print-directory $(1) && echo "stage $(1): $$(( $$(date +%s) - start )) s"

FIT_SOURCES := zitrim/fit.py zitrim/fitreport.py zitrim/sampling.py zitrim/models.py zitrim/statistics.py \
	zitrim/spice.py zitrim/corners.py zitrim/kit.py zitrim/files.py signoff/zitrim.limits.toml

.PHONY: library fit views install test unit library-tests signoff review-cases fit-seeds fold-speed spread clean

# LIBRARY

fit: build/fit/done

build/fit/done: $(FIT_SOURCES)
	$(ZITRIM) fit --jobs $(JOBS)
	touch $@

library: build/fit/done
	$(ZITRIM) template
	$(ZITRIM) size --jobs $(JOBS)
	$(ZITRIM) fold
	$(ZITRIM) layout --cells $(DRAWN)
	$(ZITRIM) lef --cells $(DRAWN)
	$(SIGNOFF) extract signoff/zitrim.toml $(DRAWN)
	$(SIGNOFF) extract signoff/zitrim.toml $(DRAWN_NEIGHBOURS) --to build/extracted_kit --out build/extract_kit
	$(ZITRIM) characterise --cells $(DRAWN) --jobs $(JOBS)

# Committed copies of the generated views. Sign-off compares each with its build/ copy, so CI never runs this.
views:
	mkdir -p models doc/fit
	cp build/models/*.toml models/
	cp build/doc/fit.md doc/fit.md
	cp build/doc/fit/*.png doc/fit/
	cp build/template.toml cells/template.toml
	cp build/cdl/*.cdl cdl/
	cp build/doc/sizing.md doc/sizing.md
	cp build/doc/folding.md doc/folding.md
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
	$(call STAGE,fit)
	$(call STAGE,library)
	$(call STAGE,library-tests)
	$(call STAGE,signoff)

signoff:
	$(SIGNOFF) run -v signoff/zitrim.toml

# STUDIES OUTSIDE CI

review-cases:
	$(PYTHON) benches/review/run.py

# The acceptance splits with three seed bases against the committed models
fit-seeds:
	$(ZITRIM) fit --seeds 1 2 3 --jobs $(JOBS)
	cp build/doc/fit_seeds.md doc/fit_seeds.md

# The reduced and the exhaustive folding search side by side on the generated width sets
fold-speed:
	$(PYTHON) benches/folding/speed.py

# The delay spread of every cell and its kit neighbour under mismatch. The choice of each cell's sizes
# is recorded first, and the library is then rebuilt on it, so that the study measures the CDL we commit.
spread: build/fit/done
	$(ZITRIM) spread kit --jobs $(JOBS)
	$(ZITRIM) spread calibrate --jobs $(JOBS)
	$(ZITRIM) spread fit
	$(ZITRIM) spread choose --jobs $(JOBS)
	cp build/spread/spread.toml studies/spread.toml
	$(MAKE) library
	$(MAKE) views
	$(ZITRIM) spread study --drawn $(DRAWN) --jobs $(JOBS)
	$(ZITRIM) spread report --drawn $(DRAWN)
	cp build/spread/spread.toml studies/spread.toml
	cp build/doc/spread.md doc/spread.md

clean:
	rm -rf build
