# ---------------------------------------------------------------------------
# Makefile: build, test and sign off mso3
# ---------------------------------------------------------------------------
SYSTEM_PYTHON ?= /usr/bin/python3
DESIGN        ?= designs/mso3.toml
VENV           = .venv
PYTHON         = $(VENV)/bin/python
TOOL           = $(PYTHON) -m draftsizer

.PHONY: all machine layout netlist cells board study study-doc test signoff clean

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

# the anchor paper's cases, and the non-ideal forms against the behavioural ring
board: machine
	$(TOOL) board

study: machine
	$(TOOL) nonideal --tables build/study/nonideal_tables.rst

study-doc: machine
	$(TOOL) nonideal --tables doc/nonideal_tables.rst

test: machine
	$(PYTHON) -m pytest -q tests
	$(TOOL) board

signoff: all study
	signoff run signoff/mso3.toml

clean:
	rm -rf build
