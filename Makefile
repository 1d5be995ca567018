# ==============================================================================
# Makefile
# Builds the views and layouts of redportsizer
# ==============================================================================

export PDK_ROOT ?= /opt/pdk

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
SIZING      := cells/dp8t/sizing.toml

# the committed sizing and its ngspice reference; landed_sizing.csv and
# landed_reference.csv keep the hand choice that the guard study drew
SIZED_SIZING := tests/cases/sized_sizing.csv
SIZED_TABLE  := tests/cases/sized_reference.csv

CELL_SCH    := build/xschem/dp8t_cell.sch
CELL_SYM    := build/xschem/dp8t_cell.sym
CELL_SPICE  := build/xschem/dp8t_cell.spice
CELL_GDS    := build/gds/dp8t_cell.gds
CELL_LEF    := build/lef/dp8t_cell.lef
CELL_PORTS  := BLA BLBA BLB BLBB WLA WLB VDD VSS
ARRAY_GDS   := build/array/dp8t_array.gds
ARRAY_STUDY := build/array/dp8t_array8x8
PERIPHERY   := cells/dp8t_tile8x8/periphery.toml
TILE_SPICE  := build/tile/dp8t_tile8x8.spice
TILE_GDS    := build/gds/dp8t_tile8x8.gds
PATTERN     := build/pattern/pattern.sp
SLICES      := build/slices
SLICE_NAMES := rf_column_a rf_column_b rf_row_a rf_row_b rf_control
SLICE_GDS   := $(SLICE_NAMES:%=$(SLICES)/%.gds)
SLICE_SPICE := $(SLICE_NAMES:%=$(SLICES)/%.spice)
SLICE_DRAW  := layout/stack.py layout/gates.py layout/primitives.py layout/rules.py layout/dp8t_cell.py \
               redportsizer/tile.py $(PERIPHERY)
BOUNDS      := spec/dp8t_bounds.toml
CHAR_DONE   := build/char/.done
SPOT_DONE   := build/char/spot/.done
MODELS_DONE := build/models/.done

# ngspice runs at once, and BLAS threads of the fit (more only on a larger
# machine: two threads on two cores stall the size models for minutes)
WORKERS     ?= 2
FIT_THREADS ?= 1

.PHONY: all venv views layout update-lef array array-study tile slices update-tile tile-study characterise fit spot transistor mismatch accuracy landed curves \
        accuracy-reference landed-reference near-reference cost layout-reference layout-mismatch guards \
        update-guards update-accuracy update-views size update-sizing layout-check test signoff mc datasheet clean

all: views layout tile slices characterise fit spot transistor mismatch accuracy guards size

# ------------------------------------------------------------------------------
# Virtual environment
# ------------------------------------------------------------------------------

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .[test]
	touch $@

# ------------------------------------------------------------------------------
# Schematic, symbol and netlist
# ------------------------------------------------------------------------------

views: $(CELL_SPICE)

$(CELL_SCH) $(CELL_SYM) &: $(SIZING) templates/dp8t_cell.sch.j2 templates/dp8t_cell.sym.j2 redportsizer/views.py redportsizer/sizing.py | venv
	$(PYTHON) -m redportsizer.views render --sizing $(SIZING) --out build/xschem

$(CELL_SPICE): $(CELL_SCH) $(CELL_SYM) redportsizer/views.py
	$(PYTHON) -m redportsizer.views netlist --sch $(CELL_SCH) --out $@

# The committed views are the hand-over copies; sign-off compares them with
# the ones just rendered.
update-views: $(CELL_SCH) $(CELL_SYM)
	mkdir -p xschem
	cp $(CELL_SCH) $(CELL_SYM) xschem/

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout: $(CELL_GDS) $(CELL_LEF)

$(CELL_GDS): $(SIZING) layout/dp8t_cell.py layout/primitives.py layout/rules.py redportsizer/sizing.py | venv
	$(PYTHON) layout/dp8t_cell.py --sizing $(SIZING) --out $@

# the cell's abstract from its GDS; sign-off compares the committed copy with it
$(CELL_LEF): $(CELL_GDS) redportsizer/lef.py | venv
	$(PYTHON) -m redportsizer.lef --gds $(CELL_GDS) --cell dp8t_cell --ports "$(CELL_PORTS)" \
	    --power VDD --ground VSS --inputs "WLA WLB" --out $@

update-lef: $(CELL_LEF)
	mkdir -p lef
	cp $(CELL_LEF) lef/

# 8x8 array in the tile's placement, for studies of the cell in an array
array: $(ARRAY_GDS)

$(ARRAY_GDS): $(CELL_GDS) layout/dp8t_array.py
	$(PYTHON) layout/dp8t_array.py --cell $(CELL_GDS) --size 8x8 --columns mirror --rows mirror --out $@

# the same array with its ports labelled, and its schematic, extracted with RC
# into build/extracted/dp8t_array8x8.spice for the tile's periphery benches
array-study: $(ARRAY_STUDY).gds $(ARRAY_STUDY).spice
	signoff extract signoff/study_array.toml dp8t_array8x8 -j $(WORKERS)

$(ARRAY_STUDY).gds: $(CELL_GDS) layout/dp8t_array.py
	$(PYTHON) layout/dp8t_array.py --cell $(CELL_GDS) --size 8x8 --columns mirror --rows mirror \
	    --name dp8t_array8x8 --labels --out $@

$(ARRAY_STUDY).spice: $(CELL_SPICE) redportsizer/array_study.py redportsizer/tile.py
	$(PYTHON) -m redportsizer.array_study schematic --cell $(CELL_SPICE) --out $@

# ------------------------------------------------------------------------------
# Tile netlist and pattern bench
# ------------------------------------------------------------------------------

tile: $(TILE_SPICE) $(PATTERN) $(TILE_GDS)

$(TILE_GDS): $(CELL_GDS) $(SIZING) layout/dp8t_tile8x8.py layout/dp8t_array.py layout/slices.py layout/rf_column.py \
             layout/rf_row.py layout/rf_control.py $(SLICE_DRAW) | venv
	$(PYTHON) layout/dp8t_tile8x8.py --cell $(CELL_GDS) --sizing $(SIZING) --periphery $(PERIPHERY) --out $@

$(TILE_SPICE): $(CELL_SPICE) $(PERIPHERY) redportsizer/tile.py | venv
	$(PYTHON) -m redportsizer.tile --cell $(CELL_SPICE) --periphery $(PERIPHERY) --out $@

$(PATTERN): $(PERIPHERY) redportsizer/pattern.py redportsizer/tile.py | venv
	$(PYTHON) -m redportsizer.pattern --periphery $(PERIPHERY) --deck $@ \
	    --expected build/pattern/pattern_expected.csv

# the periphery's slices drawn at the committed sizing's pitch, with their schematics
slices: $(SLICE_GDS) $(SLICE_SPICE)

$(SLICE_GDS) &: $(SIZING) layout/slices.py layout/rf_column.py layout/rf_row.py layout/rf_control.py \
               $(SLICE_DRAW) | venv
	$(PYTHON) layout/slices.py --sizing $(SIZING) --periphery $(PERIPHERY) --out $(SLICES)

$(SLICE_SPICE) &: $(PERIPHERY) redportsizer/tile.py | venv
	$(PYTHON) -m redportsizer.tile --periphery $(PERIPHERY) --slices $(SLICES)

update-tile: tile
	cp $(TILE_SPICE) cells/dp8t_tile8x8/
	cp $(PATTERN) build/pattern/pattern_expected.csv benches/

# the pattern bench on the extracted array with the periphery's schematic, outside CI
tile-study: tile array-study
	$(PYTHON) -m redportsizer.tile_study --work build/tile_study

# ------------------------------------------------------------------------------
# Device sweeps and models
# ------------------------------------------------------------------------------

characterise: $(CHAR_DONE)

$(CHAR_DONE): $(BOUNDS) templates/characterise.sp.j2 redportsizer/characterise.py redportsizer/bounds.py redportsizer/sizing.py redportsizer/ngspice.py | venv
	$(PYTHON) -m redportsizer.characterise --bounds $(BOUNDS) --out build/char --workers $(WORKERS)
	touch $@

fit: $(MODELS_DONE)

$(MODELS_DONE): $(CHAR_DONE) redportsizer/surrogate/gp.py redportsizer/surrogate/acm.py redportsizer/surrogate/devices.py redportsizer/surrogate/size_gp.py redportsizer/surrogate/gidl.py redportsizer/surrogate/accuracy.py signoff/pending
	OPENBLAS_NUM_THREADS=$(FIT_THREADS) OMP_NUM_THREADS=$(FIT_THREADS) \
	    $(PYTHON) -m redportsizer.surrogate.devices --char build/char --out build/models
	OPENBLAS_NUM_THREADS=$(FIT_THREADS) OMP_NUM_THREADS=$(FIT_THREADS) \
	    $(PYTHON) -m redportsizer.surrogate.size_gp --char build/char --out build/size_models
	OPENBLAS_NUM_THREADS=$(FIT_THREADS) OMP_NUM_THREADS=$(FIT_THREADS) \
	    $(PYTHON) -m redportsizer.surrogate.accuracy --char build/char --models build/models \
	    --report build/models/accuracy.rst --plot build/models/id_vgs.png --pending signoff/pending
	touch $@

# sigma VT fitted to the samples of the kit's mismatch section
mismatch: build/mismatch/.done

build/mismatch/.done: $(BOUNDS) templates/mismatch.sp.j2 redportsizer/surrogate/mismatch.py redportsizer/surrogate/accuracy.py redportsizer/characterise.py redportsizer/bounds.py redportsizer/sizing.py redportsizer/ngspice.py redportsizer/views.py signoff/pending | venv
	$(PYTHON) -m redportsizer.surrogate.mismatch --bounds $(BOUNDS) --out build/mismatch \
	    --workers $(WORKERS) --pending signoff/pending
	touch $@

# Operating points at random biases of the check sizes
spot: $(SPOT_DONE)

$(SPOT_DONE): templates/spot_check.sp.j2 redportsizer/spot_check.py redportsizer/characterise.py redportsizer/ngspice.py redportsizer/sizing.py redportsizer/views.py | venv
	$(PYTHON) -m redportsizer.spot_check --out build/char/spot --workers $(WORKERS)
	touch $@

# ACM transistor on its bias lattice against those points, and its cost
transistor: build/models/transistor.done

build/models/transistor.done: $(MODELS_DONE) $(SPOT_DONE) redportsizer/surrogate/lattice.py redportsizer/surrogate/transistor.py redportsizer/surrogate/transistor_check.py
	OPENBLAS_NUM_THREADS=$(FIT_THREADS) OMP_NUM_THREADS=$(FIT_THREADS) \
	    $(PYTHON) -m redportsizer.surrogate.transistor_check --models build/size_models --spot build/char/spot \
	    --report build/models/transistor.rst --pending signoff/pending
	touch $@

# ------------------------------------------------------------------------------
# Cell equations against ngspice
# ------------------------------------------------------------------------------

CELL_MODEL := redportsizer/surrogate/cell.py redportsizer/surrogate/lattice.py redportsizer/surrogate/transistor.py \
              redportsizer/snm.py
STUDY      := redportsizer/surrogate/study.py redportsizer/reference.py redportsizer/sizing_table.py

# surrogate on the sizings kept apart from the fit, against the committed reference
accuracy: build/accuracy/.done

build/accuracy/.done: $(MODELS_DONE) $(CELL_MODEL) $(STUDY) tests/cases/accuracy_sizings.csv \
                      tests/cases/accuracy_reference.csv signoff/pending
	OPENBLAS_NUM_THREADS=$(FIT_THREADS) OMP_NUM_THREADS=$(FIT_THREADS) \
	    $(PYTHON) -m redportsizer.surrogate.study study --report build/accuracy/study.rst
	touch $@

# the landed cell three ways; reads the figures of the last sign-off run
landed: $(MODELS_DONE) | venv
	OPENBLAS_NUM_THREADS=$(FIT_THREADS) OMP_NUM_THREADS=$(FIT_THREADS) \
	    $(PYTHON) -m redportsizer.surrogate.study landed --report build/accuracy/landed.rst \
	    --landed-sizing $(SIZED_SIZING) --landed-reference $(SIZED_TABLE)

# the documents' copies of the study and of the landed cell's three ways
update-accuracy:
	cp build/accuracy/study.rst doc/accuracy_study.rst
	cp build/accuracy/landed.rst doc/accuracy_landed.rst

# surrogate transfer curves against the butterfly bench, for the documents
curves: $(MODELS_DONE) | venv
	$(PYTHON) -m redportsizer.surrogate.curves --out doc/accuracy_butterfly.png

# ngspice figures of the sizings kept apart from the fit, then the surrogate
# timed on the same sizings and conditions; outside CI
accuracy-reference: $(MODELS_DONE) | venv
	$(PYTHON) -m redportsizer.reference --sizings tests/cases/accuracy_sizings.csv \
	    --out tests/cases/accuracy_reference.csv --workers $(WORKERS)
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 \
	    $(PYTHON) -m redportsizer.surrogate.study cost --report build/accuracy/cost.txt

# further sizings until every row has enough near its limit, with the mismatch
# runs of the study sizings; outside CI
near-reference: $(MODELS_DONE) build/mismatch/.done | venv
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 \
	    $(PYTHON) -m redportsizer.near --workers $(WORKERS)

# surrogate against ngspice on the committed sizing at every condition of the
# rows, the ngspice runs one at a time; outside CI
cost: $(MODELS_DONE) build/mismatch/.done | venv
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 \
	    $(PYTHON) -m redportsizer.cost --sizing $(SIZING)

# RC figures of the drawn study sizings at each row's worst schematic
# condition, then their mismatch runs on both netlists; outside CI
layout-reference: | venv
	$(PYTHON) -m redportsizer.layout_study --workers $(WORKERS)

layout-mismatch: | venv
	$(PYTHON) -m redportsizer.near layouts --workers $(WORKERS)

# guard band of every row from the committed reference and the current
# surrogate; sign-off compares it with the committed table
GUARD_TABLE  := build/guard/dp8t_guards.csv
GUARD_INPUTS := tests/cases/accuracy_sizings.csv tests/cases/near_sizings.csv tests/cases/accuracy_reference.csv \
                tests/cases/near_reference.csv tests/cases/layout_sizings.csv tests/cases/landed_reference.csv \
                tests/cases/layout_reference.csv tests/cases/layout_mismatch.csv signoff/dp8t.toml \
                signoff/dp8t.limits.toml

guards: $(GUARD_TABLE)

$(GUARD_TABLE): $(MODELS_DONE) build/mismatch/.done $(CELL_MODEL) $(STUDY) redportsizer/near.py \
                redportsizer/surrogate/guard.py redportsizer/surrogate/spread.py $(GUARD_INPUTS)
	OPENBLAS_NUM_THREADS=$(FIT_THREADS) OMP_NUM_THREADS=$(FIT_THREADS) \
	    $(PYTHON) -m redportsizer.surrogate.guard --out $@

update-guards: $(GUARD_TABLE)
	cp $(GUARD_TABLE) spec/dp8t_guards.csv

# NSGA-II over the cell equations, the pick and its re-simulation; it reads the
# committed guard table and never the study or the guard derivation
SIZE_DONE   := build/size/sizing.toml
SIZE_INPUTS := redportsizer/size.py redportsizer/surrogate/search.py redportsizer/surrogate/spread.py \
               redportsizer/surrogate/guard.py redportsizer/batch.py redportsizer/near.py redportsizer/reference.py \
               redportsizer/layout_study.py redportsizer/spec.py layout/dp8t_cell.py layout/primitives.py \
               layout/rules.py spec/dp8t_guards.csv signoff/dp8t.toml signoff/dp8t.limits.toml \
               signoff/study_layouts.toml $(wildcard templates/batch_*.sp.j2) $(wildcard benches/*.sp) \
               $(wildcard benches/*_post.py)

size: $(SIZE_DONE)

$(SIZE_DONE): $(MODELS_DONE) build/mismatch/.done $(CELL_MODEL) $(BOUNDS) $(SIZE_INPUTS)
	OPENBLAS_NUM_THREADS=$(FIT_THREADS) OMP_NUM_THREADS=$(FIT_THREADS) \
	    $(PYTHON) -m redportsizer.size --workers $(WORKERS) --out build/size

# the pick and its re-simulated front become the committed sizing; sign-off
# compares both with what make size has just written
update-sizing: $(SIZE_DONE)
	cp build/size/sizing.toml $(SIZING)
	cp build/size/pareto.csv cells/dp8t/pareto.csv

# DRC and LVS of the smallest and largest sizings of the bounds and three
# front points of the committed size report
layout-check: | venv
	$(PYTHON) -m redportsizer.layout_check --pareto cells/dp8t/pareto.csv

# ngspice figures of the committed sizing, outside CI
landed-reference: | venv
	$(PYTHON) -m redportsizer.sizing_table --sizing $(SIZING) --out $(SIZED_SIZING)
	$(PYTHON) -m redportsizer.reference --sizings $(SIZED_SIZING) \
	    --out $(SIZED_TABLE) --work build/reference_landed --workers $(WORKERS)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: venv
	$(PYTHON) -m pytest -q -rx tests

signoff: all
	signoff run signoff/dp8t.toml

# Long Monte Carlo of the mismatch rows on the extracted cell, outside CI
MC_SAMPLES ?= 300

mc: all
	mkdir -p build/mc
	( signoff sim signoff/dp8t.toml butterfly  --corner tt --samples $(MC_SAMPLES) --at vdd=1.4 && \
	  signoff sim signoff/dp8t.toml write_trip --corner tt --samples $(MC_SAMPLES) --at vdd=1.4 && \
	  signoff sim signoff/dp8t.toml butterfly  --corner tt --samples $(MC_SAMPLES) --at vdd=1.2 && \
	  signoff sim signoff/dp8t.toml write_trip --corner tt --samples $(MC_SAMPLES) --at vdd=1.2 ) \
	    > build/mc/run.log 2>&1 || { cat build/mc/run.log; exit 1; }
	cat build/mc/run.log

# the datasheet from the last whole sign-off run, make size, make mc and a signoff sim of the
# N-curve at every corner; outside CI, after all four
datasheet: | venv
	signoff sim signoff/dp8t.toml ncurve --at temp=-40,27,125
	$(PYTHON) -m redportsizer.datasheet --commit $$(git rev-parse --short HEAD) $(DATASHEET_ARGS)

clean:
	rm -rf build
