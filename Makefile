# ==============================================================================
# Makefile : ovoid-seed build, tests and sign-off
# ==============================================================================

SYSTEM_PYTHON ?= /usr/bin/python3
VENV          := .venv
PYTHON        := $(VENV)/bin/python
CONFIGS       := signoff/ovoid_cells.toml
LEAVES        := ovoid_bit_tg

# stage timer: prints the wall time of one recipe line
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all env views test unit signoff pending commit-views study clean

all: views

# ------------------------------------------------------------------ environment
$(VENV)/installed: pyproject.toml
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: the kit's layer table is read from it"; exit 1; }
	test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e '.[test]'
	touch $@

env: $(VENV)/installed

# ------------------------------------------------------------------ views
views: $(VENV)/installed
	$(PYTHON) -m ovoid_seed.cli build --out build $(LEAVES)

# the committed views under views/ are refreshed from build/ only on request
commit-views: views
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/

# ------------------------------------------------------------------ tests
unit: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

signoff: views
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config || exit 1; \
	    echo "stage signoff $$config: $$(( $$(date +%s) - start )) s"; \
	done

pending:
	@echo "---------------------------------------------------------------- signoff/pending"
	@cat signoff/pending

test: views
	$(call timed,unit tests,$(MAKE) --no-print-directory unit)
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory pending

# ------------------------------------------------------------------ studies
study: $(VENV)/installed
	mkdir -p doc/reports build
	$(PYTHON) -m ovoid_seed.study.equaliser > build/equaliser.txt
	mv build/equaliser.txt doc/reports/equaliser.txt

clean:
	rm -rf build
