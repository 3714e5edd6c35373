# ufet-pincap flow: each target is one step of `python -m pincap`

PYTHON ?= build/venv/bin/python
# the specification's nine corners; make lib builds the default one, make test all of them
ALL_CORNERS = tt_025C_1v80 ss_025C_1v80 ff_025C_1v80 tt_n55C_1v80 ss_n55C_1v80 ff_n55C_1v80 tt_125C_1v80 ss_125C_1v80 ff_125C_1v80
# the corners whose timed paths are run: the default, the slowest and the fastest
PATH_CORNERS = tt_025C_1v80 ss_125C_1v80 ff_n55C_1v80
CORNERS ?= tt_025C_1v80
CELLS ?= uf_clkinv_4 uf_nor3_1 uf_a21oi_1 uf_mux2i_1 uf_ebufn_2 uf_buf_8
# every twin's devices get tables, so a test can solve any twin at a built corner
TWINS = uf_clkinv_4 uf_nor3_1 uf_a21oi_1 uf_mux2i_1 uf_ebufn_2 uf_buf_8
PINCAP = $(PYTHON) -m pincap

# numpy's OpenBLAS would start a spinning thread a core in every process, for arrays of a few values
export OPENBLAS_NUM_THREADS = 1

# every recipe line reports its wall and CPU time, ngspice children included
SHELL := bash
export TIMEFORMAT = time: %0R s wall, %0U+%0S s CPU
TIMED = time

each = $(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),build/$(1)/$(corner)/$(cell).json))
corner_of = $(word 3,$(subst /, ,$(1)))
cell_of = $(basename $(notdir $(1)))

TABLES = $(foreach corner,$(CORNERS),build/tables/$(corner).built)
TIMING = $(call each,timing)
CAPS = $(call each,caps)
REFERENCE = $(foreach corner,$(CORNERS),build/reference/$(corner).built)
LIBS = $(foreach corner,$(CORNERS),build/lib/pincap_$(corner).lib)
COMMON = pincap/kit.py pincap/ngspice.py pincap/conditions.py pincap/cells.py cells/cells.toml $(wildcard cells/*.spice)

.PHONY: all venv cells tables geometry timing caps reference lib gates paths signoff pending test clean

all: lib

venv: build/venv/.installed

# the package itself is not installed: python -m pincap runs it from the root, so a patched copy runs its own code
build/venv/.installed: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet -r requirements.txt
	touch $@

# the committed cells/ is compared with this fresh copy by signoff's rebuilt check
cells: venv
	$(PINCAP) cells

tables: $(TABLES)

# the tables themselves are cached under build/cache by the hash of their decks and models
$(TABLES): build/tables/%.built: pincap/tables.py decks/device_table.sp cells/cells.toml $(wildcard cells/*.spice) | venv
	$(TIMED) $(PINCAP) tables --corners $* --cells $(TWINS)
	@mkdir -p $(@D) && touch $@

# the W by L loop at tt and 25 C, and how far a table scaled by W misses a fresh one
geometry: venv
	$(TIMED) $(PINCAP) geometry

timing: $(TIMING)
caps: $(CAPS)
reference: $(REFERENCE)

$(TIMING): build/timing/%.json: $(COMMON) pincap/timing.py $(wildcard decks/arc_*.sp) | venv
	$(TIMED) $(PINCAP) timing --corners $(call corner_of,$@) --cells $(call cell_of,$@)

$(CAPS): build/caps/%.json: build/timing/%.json $(TABLES) $(COMMON) pincap/caps.py pincap/iam.py pincap/interp.py | venv
	$(TIMED) $(PINCAP) caps --corners $(call corner_of,$@) --cells $(call cell_of,$@)

# a corner's own cells, for the rules of one corner
.SECONDEXPANSION:
corner_files = $(foreach cell,$(CELLS),build/$(1)/$(2)/$(cell).json)

# one call a corner, so the cells' sessions share the workers
$(REFERENCE): build/reference/%.built: $$(call corner_files,timing,$$*) $$(call corner_files,caps,$$*) $(COMMON) pincap/reference.py decks/pin_charge.sp | venv
	$(TIMED) $(PINCAP) reference --corners $* --cells $(CELLS)
	@mkdir -p $(@D) && touch $@

lib: $(LIBS)

$(LIBS): build/lib/pincap_%.lib: $$(call corner_files,timing,$$*) $$(call corner_files,caps,$$*) pincap/liberty.py signoff/pending
	$(PINCAP) lib --corners $* --cells $(CELLS)
	$(PINCAP) merge --corners $*

gates: lib reference
	$(PINCAP) gates --corners $(CORNERS) --cells $(CELLS)

paths: lib
	$(PINCAP) paths --corners $(CORNERS)

signoff: lib cells
	signoff run signoff/pincap.toml

pending:
	@echo "signoff/pending, the list of unmet figures and open items:"
	@cat signoff/pending

# make test builds every corner, a few steps at a time, each with its own ngspice workers
BUILD_JOBS ?= 4

test: venv
	$(TIMED) $(MAKE) --no-print-directory -j$(BUILD_JOBS) cells tables lib reference CORNERS="$(ALL_CORNERS)"
	$(TIMED) $(PYTHON) -m pytest -q
	$(TIMED) $(PINCAP) gates --corners $(ALL_CORNERS) --cells $(CELLS)
	$(TIMED) $(PINCAP) paths --corners $(PATH_CORNERS)
	$(TIMED) $(PINCAP) cost --corners tt_025C_1v80
	$(TIMED) signoff run signoff/pincap.toml
	@$(MAKE) --no-print-directory pending

clean:
	rm -rf build/lib build/caps build/timing build/reference build/reports build/paths build/run build/cells build/tables
