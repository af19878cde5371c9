# ---------------------------------------------------------------------------
# Makefile: build, test and sign off mso3
# ---------------------------------------------------------------------------
SYSTEM_PYTHON ?= /usr/bin/python3
DESIGN        ?= designs/mso3.toml
VENV           = .venv
PYTHON         = $(VENV)/bin/python
TOOL           = $(PYTHON) -m draftsizer

.PHONY: all machine layout netlist cells test signoff clean

all: netlist layout

# virtual environment, renewed when the requirements change
$(VENV)/requirements.stamp: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

machine: $(VENV)/requirements.stamp
	@$(TOOL) machine

netlist: machine
	$(TOOL) netlist --design $(DESIGN) --cells build/cells

layout: machine
	$(TOOL) layout --design $(DESIGN) --gds build/gds

# renew the committed schematics after a change of the design or generators
cells: machine
	$(TOOL) netlist --design $(DESIGN) --cells cells

test: machine
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/mso3.toml

clean:
	rm -rf build
