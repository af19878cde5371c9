# ---------------------------------------------------------------------------
# Makefile: build, test and sign off mso3
# ---------------------------------------------------------------------------
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
DESIGN ?= designs/mso3.toml
TOOL    = $(PYTHON) -m draftsizer

.PHONY: all layout netlist cells test signoff clean

all: netlist layout

netlist:
	$(TOOL) netlist --design $(DESIGN) --cells build/cells

layout:
	$(TOOL) layout --design $(DESIGN) --gds build/gds

# renew the committed schematics after a change of the design or generators
cells:
	$(TOOL) netlist --design $(DESIGN) --cells cells

test:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/mso3.toml

clean:
	rm -rf build
