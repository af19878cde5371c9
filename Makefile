# ---------------------------------------------------------------------------
# Makefile: build, test and sign off mso3
# ---------------------------------------------------------------------------
SYSTEM_PYTHON ?= /usr/bin/python3
DESIGN        ?= designs/mso3.toml
VENV           = .venv
PYTHON         = $(VENV)/bin/python
TOOL           = $(PYTHON) -m draftsizer
JOBS          ?= $(shell nproc)

SIZED          = build/mso3/design.json
TABLES         = build/gmid/tables.stamp

RING           = build/ring/ring_tables.rst
EXTRACTED      = build/ring_extracted
SILICON        = build/ring_silicon

# a step that fails leaves no half-made file for the next make to trust
.DELETE_ON_ERROR:

.PHONY: all machine tables size layout netlist cells board study study-doc ring ring-doc ring-extracted \
        ring-extracted-doc ring-silicon ring-silicon-doc loop loop-gates loop-silicon loop-doc block osc osc-cold \
        osc-silicon osc-doc tuning powerdown crossings crossings-doc clipped convergence solver wiring test \
        signoff clean

all: netlist layout

# virtual environment, renewed when the requirements change
$(VENV)/requirements.stamp: requirements.txt
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

machine: $(VENV)/requirements.stamp
	@$(TOOL) machine

# device tables, then the sizing that reads them
$(TABLES): draftsizer/gmid.py draftsizer/corners.py | machine
	$(TOOL) gmid --tables build/gmid
	touch $@

tables: $(TABLES)

$(SIZED): $(TABLES) $(DESIGN) designs/mso3_wiring.toml $(wildcard draftsizer/*.py draftsizer/cells/*.py)
	$(TOOL) size --design $(DESIGN) --out $@

size: machine $(SIZED)

netlist: size
	$(TOOL) netlist --design $(DESIGN) --cells build/cells

layout: size
	$(TOOL) layout --design $(DESIGN) --gds build/gds

# renew the committed schematics after a change of the design or generators
cells: size
	$(TOOL) netlist --design $(DESIGN) --cells cells

# the anchor paper's cases, and the non-ideal forms against the behavioural ring
board: machine
	$(TOOL) board

study: machine
	$(TOOL) nonideal --tables build/study/nonideal_tables.rst

study-doc: machine
	$(TOOL) nonideal --tables doc/nonideal_tables.rst

# transistor-level ring study on the committed schematics, a few minutes
$(RING): $(SIZED) $(wildcard cells/*.spice) benches/ring.sp signoff/pending $(wildcard draftsizer/*.py draftsizer/cells/*.py)
	$(TOOL) ring --out $@

ring: machine $(RING)

ring-doc: ring
	cp $(RING) doc/ring_tables.rst

# the ring at the four points on the extracted mso3_ota, mso3_buf and mso3_cap;
# out of CI, since the extracted block's own runs take CI's time
ring-extracted: all
	signoff run signoff/mso3.toml --only pex
	mkdir -p $(EXTRACTED)/cells
	cp $(addprefix build/signoff/mso3/netlists/,mso3_ota.spice mso3_buf.spice mso3_cap.spice) \
		$(EXTRACTED)/cells/
	$(TOOL) ring --extracted --cells $(EXTRACTED)/cells --runs $(EXTRACTED)/runs \
		--csv $(EXTRACTED)/ring.csv --out $(EXTRACTED)/ring_extracted.rst

ring-extracted-doc: ring-extracted
	cp $(EXTRACTED)/ring_extracted.rst doc/ring_extracted.rst

# renew designs/mso3_wiring.toml from the extraction, out of CI. Each new file
# moves the size step's inputs, so the loop sizes, draws and extracts again until
# the file's design choices repeat, and gives up after four passes.
wiring:
	@set -e; \
	for pass in 1 2 3 4; do \
		echo "wiring: pass $$pass"; \
		$(MAKE) all; \
		signoff run signoff/mso3.toml --only pex; \
		$(TOOL) wiring --out build/wiring/mso3_wiring.toml; \
		if $(TOOL) wiring --out build/wiring/mso3_wiring.toml --compare designs/mso3_wiring.toml \
				--choices-only; then \
			cp build/wiring/mso3_wiring.toml designs/mso3_wiring.toml; \
			exit 0; \
		fi; \
		cp designs/mso3_wiring.toml build/wiring/mso3_wiring_before.toml; \
		cp build/wiring/mso3_wiring.toml designs/mso3_wiring.toml; \
	done; \
	sed -n '/^\[choices\]/,/^$$/p' build/wiring/mso3_wiring_before.toml > build/wiring/choices_before.toml; \
	sed -n '/^\[choices\]/,/^$$/p' build/wiring/mso3_wiring.toml > build/wiring/choices_after.toml; \
	echo "wiring: the design choices still change after 4 passes (last two passes below)"; \
	diff build/wiring/choices_before.toml build/wiring/choices_after.toml || true; \
	exit 1

# the same study with every res_xhigh_po at its silicon value, out of CI
ring-silicon: all
	$(TOOL) ring --silicon --runs $(SILICON)/runs --csv $(SILICON)/ring.csv \
		--out $(SILICON)/ring_silicon.rst

ring-silicon-doc: ring-silicon
	cp $(SILICON)/ring_silicon.rst doc/ring_silicon.rst

# the amplitude loop on the committed schematics: signoff sim at the three corners,
# at ss, -40 C, 1.62 V and over 20 samples at tt, then the tool's runs with the
# silicon resistors and the datasheet's tables; out of CI, a few minutes a run
LOOP           = build/loop
LOOP_SIM       = signoff sim signoff/mso3.toml loop --schematic

loop: size
	$(LOOP_SIM) --corner tt --out $(LOOP)/tt
	$(LOOP_SIM) --corner ss_hot --out $(LOOP)/ss_hot
	$(LOOP_SIM) --corner ff_cold --out $(LOOP)/ff_cold
	$(LOOP_SIM) --corner ss_hot --at temp=-40 --out $(LOOP)/ss_cold
	$(LOOP_SIM) --corner tt --samples 20 --out $(LOOP)/samples

# the control gates' ripple in loop.sp's runs against the size step's
loop-gates:
	$(TOOL) gates $(LOOP)/tt/spec/loop/tt --point tt_simulated
	$(TOOL) gates $(LOOP)/ss_cold/spec/loop/ss_hot_temp_-40.0 --point ss_cold_simulated

loop-silicon: size
	$(TOOL) loop --silicon --runs $(LOOP)/silicon --csv $(LOOP)/loop_silicon.csv

loop-doc: size
	$(TOOL) loop --tables doc/loop_tables.rst --signoff $(LOOP) --csv $(LOOP)/loop_silicon.csv

# the whole mso3 on its schematic. make signoff runs osc.sp, tuning.sp and
# powerdown.sp with the rest of signoff/mso3.toml; the targets below run them
# alone with signoff sim, the block's operating points, the silicon resistors,
# the crossings and the step limit's convergence check, out of CI
BLOCK          = build/block
SCHEMATIC_SIM  = signoff sim signoff/mso3.toml
CONVERGENCE    = build/convergence

block: size
	$(TOOL) block --cells cells --runs $(BLOCK)/runs --out $(BLOCK)/block.txt

osc: size
	$(SCHEMATIC_SIM) osc --schematic --samples 0 --corner tt --out $(BLOCK)/osc/tt
	$(SCHEMATIC_SIM) osc --schematic --samples 0 --corner ss_hot --out $(BLOCK)/osc/ss_hot
	$(SCHEMATIC_SIM) osc --schematic --samples 0 --corner ff_cold --out $(BLOCK)/osc/ff_cold
	$(SCHEMATIC_SIM) osc --schematic --samples 20 --corner tt --out $(BLOCK)/osc/samples
	$(MAKE) osc-cold

osc-cold: size
	$(SCHEMATIC_SIM) osc --schematic --samples 0 --corner ss_hot --at temp=-40 \
		--out $(BLOCK)/osc/ss_cold

osc-silicon: size
	$(TOOL) loop --bench osc --silicon --runs $(BLOCK)/osc/silicon --csv $(BLOCK)/osc_silicon.csv

# from make osc, or from make signoff and make osc-cold
osc-doc: size
	$(TOOL) loop --bench osc --tables doc/osc_tables.rst \
		--signoff $(BLOCK)/osc,build/signoff/mso3 --csv $(BLOCK)/osc_silicon.csv

# tuning.sp's post script takes 5 uA from osc.sp's run of the same corner
tuning: size
	$(SCHEMATIC_SIM) osc tuning --schematic --samples 0 --out $(BLOCK)/tuning

powerdown: size
	$(SCHEMATIC_SIM) powerdown --schematic --samples 0 --out $(BLOCK)/powerdown

# osc.sp and powerdown.sp at the three corners and every crossing
crossings: size
	signoff sim signoff/mso3_crossings.toml osc powerdown --schematic --samples 0 \
		--out build/crossings || true
	$(TOOL) crossings build/crossings --tables build/crossings/crossing_tables.rst

# the loop-less ring from inside its clipped mode at each point's smallest
# ratio over 20 samples
CLIPPED        = build/clipped
SMALLEST       = $(PYTHON) -c "import json, sys; print(json.load(open('$(SIZED)'))['control']['points'][sys.argv[1] + '_simulated']['smallest'])"

clipped: size
	for point in tt ss_hot ff_cold ss_cold; do \
		signoff sim signoff/mso3_crossings.toml clipped --schematic --samples 20 \
			--corner $$point --at ratio=$$($(SMALLEST) $$point) --out $(CLIPPED)/$$point || true; \
	done

crossings-doc: crossings
	cp build/crossings/crossing_tables.rst doc/crossing_tables.rst

# osc.sp and tuning.sp without KLU, from a copy of the project with the option
# removed, against the runs with it
SOLVER         = build/solver

solver: size
	rm -rf $(SOLVER)/project && mkdir -p $(SOLVER)/project
	git ls-files -z | xargs -0 cp --parents -t $(SOLVER)/project
	ln -s $(CURDIR)/.venv $(SOLVER)/project/.venv
	sed -i '/^\.options klu/d' $(SOLVER)/project/benches/osc.sp $(SOLVER)/project/benches/tuning.sp
	cd $(SOLVER)/project && signoff sim signoff/mso3.toml osc tuning --schematic \
		--out $(CURDIR)/$(SOLVER)/sparse || true
	test -d $(CONVERGENCE)/coarse || $(SCHEMATIC_SIM) osc tuning --schematic \
		--out $(CONVERGENCE)/coarse || true
	$(TOOL) convergence $(CONVERGENCE)/coarse $(SOLVER)/sparse --names "KLU run,Sparse run" \
		> $(SOLVER)/solver.txt; status=$$?; cat $(SOLVER)/solver.txt; exit $$status

# osc.sp and tuning.sp at the step limit and at a quarter of it, at the three
# corners and over the 20 samples, run against run
convergence: size
	$(SCHEMATIC_SIM) osc tuning --schematic --out $(CONVERGENCE)/coarse || true
	$(SCHEMATIC_SIM) osc tuning --schematic --at step=2.5n --out $(CONVERGENCE)/fine || true
	$(TOOL) convergence $(CONVERGENCE)/coarse $(CONVERGENCE)/fine > $(CONVERGENCE)/convergence.txt; \
		status=$$?; cat $(CONVERGENCE)/convergence.txt; exit $$status

test: size
	$(PYTHON) -m pytest -q -n $(JOBS) tests
	$(TOOL) board

signoff: all study ring block
	signoff run signoff/mso3.toml

clean:
	rm -rf build
