# ============================================================================
# Makefile    build every layout and netlist, test and sign off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/eritrack.toml
VERDICT := build/signoff.txt

.PHONY: all packages cells test pytest signoff clean

all: cells

# install the Python packages only when one of them is missing
packages:
	@$(PYTHON) -c "import gdstk, numpy, scipy, sympy, klayout, pytest" 2>/dev/null || \
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

cells: packages
	$(PYTHON) -m eritrack build

test: cells pytest signoff

pytest: packages
	$(PYTHON) -m pytest -q tests

# OPEN passes while pending rows remain; FAIL and ERROR stop the build
signoff: cells
	@mkdir -p build
	@signoff run $(CONFIG) > $(VERDICT); status=$$?; cat $(VERDICT); \
	last=$$(tail -n 1 $(VERDICT)); \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "make: sign-off ended with: $$last"; exit 1 ;; esac; \
	test $$status -eq 0

clean:
	rm -rf build
