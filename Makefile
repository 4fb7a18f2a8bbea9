# ---------------------------------------------------------------------------
# Makefile -- environment, build, tests and sign-off of the BFD generator
# ---------------------------------------------------------------------------

PYTHON  ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
SPEC    := specs/sky130.toml
KITS    := sky130
SIGNOFF ?= signoff

export PDK_ROOT ?= /opt/pdk
export OPENBLAS_NUM_THREADS := 1

.PHONY: all build views reduced test pending model guard check clean \
        trim-short trim-sweep trim-timestep trim-coarse pulling-short full-beat \
        pulling-timestep cells-short cells-timestep

all: build

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

$(BIN)/bfd: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ---------------------------------------------------------------------------
# Build and committed views
# ---------------------------------------------------------------------------

build: $(BIN)/bfd
	$(BIN)/bfd build $(SPEC)

LOGIC_CELLS := bfd_inv bfd_nand2 bfd_nor2 bfd_xor2 bfd_dff bfd_clkgate

views: build
	mkdir -p views/sky130
	cp build/sky130/bfd_osc.spice build/sky130/bfd_osc.lef views/sky130/
	for cell in $(LOGIC_CELLS); do \
	    cp build/sky130/$$cell.spice build/sky130/$$cell.lef build/sky130/$$cell.v views/sky130/; \
	done
	cp build/sky130/cells_bench.sp benches/cells.sp

# ---------------------------------------------------------------------------
# Reduced netlist of bfd_osc, from Magic's extraction of the built GDS
# ---------------------------------------------------------------------------

# The configuration names the reduced netlist, which signoff extract would
# ask for, so Magic's netlist is taken through a copy without that key.
reduced: $(BIN)/bfd
	mkdir -p build/sky130
	sed '/^extracted /d' signoff/bfd_sky130.toml > build/sky130/extract.toml
	$(SIGNOFF) extract build/sky130/extract.toml bfd_osc
	$(BIN)/python -m bfd.pex.reduce build/extracted/bfd_osc.spice build/sky130/bfd_osc.reduced.spice

# ---------------------------------------------------------------------------
# Long forms of the trim bench, outside CI, at tt unless TRIM_CORNER is given
# ---------------------------------------------------------------------------

# Both long forms read the header, netlist and readings of the short form
# that signoff sim leaves in its run folder.
TRIM_CORNER ?= tt
TRIM_SHORT  := build/signoff/bfd_sky130.sim.trim/spec/trim/$(TRIM_CORNER)

trim-short: build reduced
	$(SIGNOFF) sim signoff/bfd_sky130.toml trim --corner $(TRIM_CORNER)

trim-sweep: trim-short
	rm -rf build/trim/sweep_$(TRIM_CORNER)
	$(BIN)/python benches/trim_long.py sweep $(TRIM_SHORT) build/trim/sweep_$(TRIM_CORNER) \
	    doc/runs/trim_sweep_$(TRIM_CORNER).txt

trim-timestep: trim-short
	rm -rf build/trim/timestep_$(TRIM_CORNER)
	$(BIN)/python benches/trim_long.py timestep $(TRIM_SHORT) build/trim/timestep_$(TRIM_CORNER) \
	    doc/runs/trim_timestep_$(TRIM_CORNER).txt

trim-coarse: trim-short
	rm -rf build/trim/coarse_$(TRIM_CORNER)
	$(BIN)/python benches/trim_long.py coarse $(TRIM_SHORT) build/trim/coarse_$(TRIM_CORNER) \
	    doc/runs/trim_coarse_$(TRIM_CORNER).txt

# ---------------------------------------------------------------------------
# Long forms of the pulling bench, outside CI
# ---------------------------------------------------------------------------

# The full beat runs at tt on the lock range of the pulling short form and
# the trim model of the trim short form, both at tt. The time-step check
# runs at any corner by PULL_CORNER.
PULL_CORNER ?= tt
PULL_SHORT  := build/signoff/bfd_sky130.sim.pulling/spec/pulling/$(PULL_CORNER)

pulling-short: build reduced
	$(SIGNOFF) sim signoff/bfd_sky130.toml pulling --corner $(PULL_CORNER)

# FULL_COUNT picks the pointer whose count first reaches it, by default the
# lock threshold of the specification; FULL_NEAREST=--nearest picks the
# pointer whose count lies nearest it.
FULL_COUNT   ?= 272
FULL_NEAREST ?=

full-beat: build reduced
	$(SIGNOFF) sim signoff/bfd_sky130.toml trim --corner tt
	$(SIGNOFF) sim signoff/bfd_sky130.toml pulling --corner tt
	rm -rf build/pulling/full_beat_$(FULL_COUNT)
	$(BIN)/python benches/pulling_long.py full-beat \
	    build/signoff/bfd_sky130.sim.pulling/spec/pulling/tt build/pulling/full_beat_$(FULL_COUNT) \
	    doc/runs/full_beat_tt_$(FULL_COUNT).txt --count $(FULL_COUNT) $(FULL_NEAREST) \
	    --trim build/signoff/bfd_sky130.sim.trim/spec/trim/tt

pulling-timestep: pulling-short
	rm -rf build/pulling/timestep_$(PULL_CORNER)
	$(BIN)/python benches/pulling_long.py timestep $(PULL_SHORT) build/pulling/timestep_$(PULL_CORNER) \
	    doc/runs/pulling_timestep_$(PULL_CORNER).txt

# ---------------------------------------------------------------------------
# Time-step check of the logic cells bench, outside CI
# ---------------------------------------------------------------------------

CELLS_CORNER ?= ss_cold
CELLS_SHORT  := build/signoff/bfd_sky130.sim.cells/spec/cells/$(CELLS_CORNER)

cells-short: build
	$(SIGNOFF) sim signoff/bfd_sky130.toml cells --corner $(CELLS_CORNER)

cells-timestep: cells-short
	rm -rf build/cells/timestep_$(CELLS_CORNER)
	$(BIN)/python benches/cells_long.py $(CELLS_SHORT) build/cells/timestep_$(CELLS_CORNER) \
	    doc/runs/cells_timestep_$(CELLS_CORNER).txt

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

test: $(BIN)/bfd
	$(BIN)/python -m pytest -q

pending:
	@test -f signoff/pending
	@echo "---- signoff/pending: open rows ----"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || true

model: $(BIN)/bfd
	$(BIN)/bfd model

guard: build
	$(BIN)/python -m bfd.checks.guard_ring build/sky130/bfd_osc.gds bfd_osc

# The logic cells run as a library of their own too, for the function and
# originality checks that the block's configuration has not
check: test build reduced pending model guard
	for kit in $(KITS); do $(SIGNOFF) run -v signoff/bfd_cells_$$kit.toml || exit 1; done
	for kit in $(KITS); do $(SIGNOFF) run -v signoff/bfd_$$kit.toml || exit 1; done

clean:
	rm -rf build
