# ----------------------------------------------------------------------------
# Makefile   netlists, layouts, sign-off and tests
# ----------------------------------------------------------------------------
PYTHON ?= python3
KITS   := sky130

# one thread per ngspice run
export OMP_NUM_THREADS = 1

.PHONY: all cells layout signoff test clean

all: cells layout

# ---- Netlists and benches --------------------------------------------------
cells:
	for kit in $(KITS); do $(PYTHON) cells/generate.py --kit $$kit || exit 1; done

# ---- Layouts ---------------------------------------------------------------
layout:
	for kit in $(KITS); do $(PYTHON) -m temsa.layout --kit $$kit --out build/gds || exit 1; done

# ---- Sign-off --------------------------------------------------------------
signoff: cells layout
	for kit in $(KITS); do signoff run signoff/cim_column_$$kit.toml || exit 1; done

# ---- Tests -----------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build .pytest_cache
