# ============================================================================
# Makefile    build every layout and netlist, test and sign off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/eritrack.toml
VERDICT := build/signoff.txt

.PHONY: all cells test pytest signoff clean

all: cells

cells:
	$(PYTHON) -m eritrack build

test: cells pytest signoff

pytest:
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
