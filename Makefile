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
        trim-short trim-sweep trim-timestep trim-coarse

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

views: build
	mkdir -p views/sky130
	cp build/sky130/bfd_osc.spice build/sky130/bfd_osc.lef views/sky130/

# ---------------------------------------------------------------------------
# Reduced netlist of bfd_osc, from Magic's extraction of the built GDS
# ---------------------------------------------------------------------------

# The configuration names the reduced netlist, which signoff extract would
# ask for, so Magic's netlist is taken through a copy without that key.
reduced:
	mkdir -p build/sky130
	sed '/^extracted /d' signoff/bfd_sky130.toml > build/sky130/extract.toml
	$(SIGNOFF) extract build/sky130/extract.toml bfd_osc
	python3 -m bfd.pex.reduce build/extracted/bfd_osc.spice build/sky130/bfd_osc.reduced.spice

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
	python3 benches/trim_long.py sweep $(TRIM_SHORT) build/trim/sweep_$(TRIM_CORNER) \
	    doc/runs/trim_sweep_$(TRIM_CORNER).txt

trim-timestep: trim-short
	rm -rf build/trim/timestep_$(TRIM_CORNER)
	python3 benches/trim_long.py timestep $(TRIM_SHORT) build/trim/timestep_$(TRIM_CORNER) \
	    doc/runs/trim_timestep_$(TRIM_CORNER).txt

trim-coarse: trim-short
	rm -rf build/trim/coarse_$(TRIM_CORNER)
	python3 benches/trim_long.py coarse $(TRIM_SHORT) build/trim/coarse_$(TRIM_CORNER) \
	    doc/runs/trim_coarse_$(TRIM_CORNER).txt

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

check: test build reduced pending model guard
	for kit in $(KITS); do $(SIGNOFF) run -v signoff/bfd_$$kit.toml || exit 1; done

clean:
	rm -rf build
