# ==============================================================================
# Makefile : ovoid-seed build, tests and sign-off
# ==============================================================================

SYSTEM_PYTHON ?= /usr/bin/python3
VENV          := .venv
PYTHON        := $(VENV)/bin/python
CONFIGS       := signoff/ovoid_cells.toml
KIT_REGISTER  := sky130_fd_sc_hd__dfxtp_1
LEAVES        := ovoid_bit_tg ovoid_bit_pt ovoid_bit_gdi ovoid_dff_tg ovoid_dff_tg_stack ovoid_stack_single ovoid_stack_pair ovoid_sal \
                 ovoid_sense ovoid_out ovoid_dec ovoid_ctrl ovoid_addr ovoid_supply_row ovoid_supply_col ovoid_supply_corner
ARRAYS        := ovoid_column_2 ovoid_column_8 ovoid_strip_2 ovoid_strip_8 ovoid_array_2x2

# stage timer: prints the wall time of one recipe line
define timed
	@start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; exit $$status
endef

.PHONY: all env views test unit signoff pending commit-views compare study study-ci clean

all: views

# ------------------------------------------------------------------ environment
$(VENV)/installed: pyproject.toml
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: the kit's layer table is read from it"; exit 1; }
	test -x $(PYTHON) || $(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -e '.[test]'
	touch $@

env: $(VENV)/installed

# ------------------------------------------------------------------ views
# GDS and LEF of every leaf, GDS of the arrays, their netlists from signoff extract, and the register
# Liberty at every corner with the leaf Verilog, from the project's own ngspice runs;
# a stamp keeps later targets from building them again
SOURCES := $(shell find src cells benches -type f -not -name '*.pyc') signoff/ovoid_cells.toml signoff/ovoid_cells.limits.toml

views: build/views.stamp

build/views.stamp: $(VENV)/installed $(SOURCES)
	$(PYTHON) -m ovoid_seed.cli build --out build $(LEAVES) $(ARRAYS)
	signoff extract signoff/ovoid_cells.toml $(LEAVES) $(ARRAYS) $(KIT_REGISTER)
	$(PYTHON) -m ovoid_seed.characterise
	touch $@

# the committed views under views/ are refreshed from build/ only on request
commit-views: views
	mkdir -p views/lef views/lib views/verilog
	cp build/lef/*.lef views/lef/
	cp build/lib/*.lib views/lib/
	cp build/verilog/*.v views/verilog/

# the registers beside sky130_fd_sc_hd__dfxtp_1, rewritten into doc/register_vs_kit.md
compare: views
	$(PYTHON) -m ovoid_seed.characterise.compare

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
	$(call timed,studies at CI sample counts,$(MAKE) --no-print-directory study-ci)
	@$(MAKE) --no-print-directory pending

# ------------------------------------------------------------------ studies
# The Monte Carlo study runs the evaluation study's sessions too. Every miss it
# prints carries a key with its cell and sample count, which must have a row in
# signoff/pending, and a row at a count it judged must miss; otherwise it exits 1.
# CI studies the macro's bit cell, the one that the rule table names; make study
# studies every candidate and writes the selection report. The read check compares
# the column read figures of the signoff run with the bitline, and the decoder check the word
# line rise of the decoder row bench with the word line's load, so both follow signoff.
STUDY_CI   := --samples 64 --reference-samples 256 --noise-repeats 4,6
STUDY_FULL := --samples 1024 --reference-samples 1024 --noise-repeats 8,24
STANDBY_CI   := 64
STANDBY_FULL := 1024
CANDIDATES := ovoid_bit_tg ovoid_bit_pt ovoid_bit_gdi
FULL_RUN   := make study (1,024 samples over the grid and at tt_025C_1v80, noise repeats 8 and 24)

study-ci: views
	mkdir -p build/study
	$(PYTHON) -m ovoid_seed.study.monte_carlo $(STUDY_CI) > build/study/monte_carlo.txt; \
	    status=$$?; cat build/study/monte_carlo.txt; \
	$(PYTHON) -m ovoid_seed.study.standby --samples $(STANDBY_CI) > build/study/standby.txt || status=1; \
	cat build/study/standby.txt; \
	$(PYTHON) -m ovoid_seed.characterise.read > build/study/read.txt || status=1; \
	cat build/study/read.txt; \
	$(PYTHON) -m ovoid_seed.characterise.decoder > build/study/decoder.txt || status=1; \
	cat build/study/decoder.txt; exit $$status

study: views
	mkdir -p doc/reports build/study/full
	$(PYTHON) -m ovoid_seed.study.equaliser > build/study/equaliser.txt
	mv build/study/equaliser.txt doc/reports/equaliser.txt
	@status=0; for cell in $(CANDIDATES); do \
	    $(PYTHON) -m ovoid_seed.study.monte_carlo $(STUDY_FULL) --cell $$cell --out build/study/full/$$cell \
	        > build/study/full/$$cell.txt || status=1; \
	    cat build/study/full/$$cell.txt; \
	    if grep -q '^## Speed' build/study/full/$$cell.txt; then \
	        cp build/study/full/$$cell.txt doc/reports/monte_carlo_$${cell#ovoid_}.txt; \
	    else echo "make study: $$cell gave no whole report, doc/reports keeps the last one"; status=1; fi; \
	done; \
	$(PYTHON) -m ovoid_seed.study.candidates $(foreach cell,$(CANDIDATES),build/study/full/$(cell)/figures.json) \
	    --run "$(FULL_RUN)" --report doc/reports/candidates.txt || status=1; \
	$(PYTHON) -m ovoid_seed.study.standby --samples $(STANDBY_FULL) --out build/study/full/standby \
	    --report doc/reports/standby.txt || status=1; \
	exit $$status

clean:
	rm -rf build
