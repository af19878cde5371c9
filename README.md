# draftsizer

draftsizer sizes odd-phase sinusoidal oscillators built from VD-DIBA low-pass stages on the SKY130 PDK, after Electronically Tunable Voltage-Mode Multiphase Sinusoidal Oscillator with Low Output Impedance Nodes Employing VD-DIBAs (section 4). Its first block, mso3, is a three-phase 1 MHz oscillator at 1.8 V with an enable. Each stage is an OTA that charges a grounded MiM capacitor, followed by a unity differential buffer whose gain is set by R1 and R2, and three stages close the ring. The tool writes every cell's schematic and draws every layout with its own gdstk generators. So far the capacitor array mso3_cap and the resistor array mso3_res are drawn and clean in DRC, LVS and extraction. The theory module solves the paper's ring equations for any odd phase count and predicts the threshold and frequency with the non-ideal terms of its section 5, checked against a behavioural ngspice ring (doc/nonideal_study.rst). The OTA, mso3_ota, is sized from gm/ID tables that the tool sweeps from the kit's models, drawn by the project's MOS generator, clean in DRC, LVS and extraction, and meets its own bench before and after extraction (doc/ota.rst). The buffer, mso3_buf, is sized by the same tables and the kit's own mismatch, in turn with the OTA, and a transistor-level ring of both sets the tool's threshold and frequency against simulation (doc/buffer.rst). The buffer is drawn and clean too. For the amplitude loop, the size step splits R1 into R1a and R1b and picks the control device across R1b, with the range checked at four points both with ngspice's resistor values and with the values that silicon will have, whose temperature coefficient ngspice drops on res_xhigh_po (doc/mso3.rst). The loop's detector and integrator (mso3_agc), the core that holds the stages and the loop (mso3_core), the bias, vcm and enable (mso3_bias) and the whole block (mso3) are sized and written at schematic level, and their layouts follow.

## Set-up

Two commands, run from the root of a fresh clone, do all the work:

```
make          # virtual environment, device tables, sizing, schematics and layouts into build/
make test     # virtual environment, device tables and sizing when out of date, then pytest and the board check
```

Both need python3 with its venv module, make, and the package index for the packages in requirements.txt. The first command makes .venv and renews it whenever requirements.txt changes. Both stop with one line naming what is missing when PDK_ROOT does not hold the sky130A kit or when ngspice, magic, netgen, klayout or signoff is not on PATH. On Debian, `apt-get install python3-venv make` gives the system part, and .ci/run does that before the two commands.

The package runs as `python -m draftsizer` from the root and is never installed, so a patched copy of the project runs its own code. `make` runs `python -m draftsizer gmid` (device tables in build/gmid), `size` (build/mso3/design.json), `netlist` and `layout` in turn. The size step chooses vcm with the OTA and buffer sizes and the MiM count a stage that centres the frequency between its limits, and the netlist step writes vcm into cells/mso3_operating.spice, which every bench reads. It sizes with the drawn cells' wiring from designs/mso3_wiring.toml, in its models and in the OTA's and buffer's own AC runs. It also picks the R1a and R1b counts and the control device, which reach mso3_res and mso3_agc through design.json, and it prints the ring's threshold and frequency with every res_xhigh_po at its silicon value beside the simulated ones. `signoff sim signoff/mso3.toml ota --schematic` and `signoff sim signoff/mso3.toml buf --schematic` run the OTA and buffer benches. `make ring` runs the transistor-level ring study into build/ring (several minutes on eight cores, and part of CI), which fails on a miss that signoff/pending does not list, and `make ring-doc` copies its tables to doc/ring_tables.rst. `make ring-extracted` runs the same study at the four points on the extracted mso3_ota, mso3_buf and mso3_cap into build/ring_extracted, with the wiring file's capacitances in the tool's figures, and fails on a miss that signoff/pending does not list under its own rows (miss:ring_..._extracted); it stays out of CI. `make ring-extracted-doc` copies its tables to doc/ring_extracted.rst. `make ring-silicon` runs the ring study with every res_xhigh_po at its silicon value, in the ring and in the tool's figures, out of CI, and `make ring-silicon-doc` copies its tables to doc/ring_silicon.rst. `python -m draftsizer wiring`, after an extraction, writes the wiring at every stage node and inner node of the drawn cells to build/wiring/mso3_wiring.toml. `make wiring` renews designs/mso3_wiring.toml by sizing, drawing, extracting and reading the wiring again until the design choices repeat, and CI compares the committed file with one written from its own extraction. `python -m draftsizer board` checks the paper's own board and simulation cases against the ideal equations and exits non-zero on a miss. `make study` runs the non-ideal study into build/study, and `make study-doc` renews its committed tables in doc/nonideal_tables.rst. `make loop` runs benches/loop.sp, the ring held by its amplitude loop on mso3_core with vcm and the bias currents from the bench, with `signoff sim --schematic` at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V and over 20 mismatch samples at tt into build/loop, out of CI (about 5 minutes a run on one thread). `make loop-silicon` runs the same deck at the four points with every res_xhigh_po at its silicon value, and `make loop-doc` writes both sets with the tool's predictions to doc/loop_tables.rst. The size step also sizes mso3_bias: the self-biased reference on res_generic_nd with its start-up, the ibias diode with its power-down shunt and the mirrors to the OTAs, the vcm string and its buffer, the enable logic and the supply header, and it prints the reference current at the three corners and at the crossings of the operating range. `make block` (part of `make signoff`) runs the whole mso3 schematic at its operating point at every corner and crossing with en high and low and prints the supply current, its worst point, the current at 10 uA of ibias at ss_hot, the ibias pin with en low and the off-state leakage at ff, 85 C, 1.98 V; a supply over 250 uA stops it. benches/osc.sp, benches/tuning.sp and benches/powerdown.sp run the whole mso3, and signoff/mso3_schematic.toml names them beside the specification: `make schematic-signoff` judges every row on the schematic with `signoff run`, `make osc`, `make tuning` and `make powerdown` run them with `signoff sim` into build/block, `make osc-silicon` runs osc.sp at the four points with every res_xhigh_po at its silicon value, and `make osc-doc` writes the tables of both to doc/osc_tables.rst. All of these stay out of CI, at about five minutes an osc.sp run on one thread, except powerdown.sp, which signoff/mso3.toml also names, so that `signoff run` judges the power-down row in CI. `make cells` renews the committed schematics in cells/ after a change of the design file or the generators, and `make signoff` builds and runs signoff/mso3.toml, the sign-off configuration that CI runs.

## Sign-off

The project needs the `signoff` command of this machine, which judges what the project has built (DRC, LVS, extraction, the specification and the planted faults). It is run as `signoff run signoff/mso3.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

signoff/pending lists, one row each, every figure of the specification that is not met yet and every cell, row and fault that is not built yet, with the reason. It starts as the locked list, whose rows the project may drop or narrow, and the only new rows allowed are those whose reason starts with 'tool:'. A row is removed once nothing fails under it. CI prints the list at the end of every run.

## Files

The folders of the project are listed below.

| Folder | Content |
|---|---|
| draftsizer/ | the tool: design file, kit data, ring theory, board check, array placement, schematics, layout generators and the study runner |
| designs/ | the design files (mso3.toml) |
| benches/ | ngspice decks: the OTA and buffer benches, the transistor-level ring, the loop bench, the block's osc, tuning and power-down benches and the behavioural ring of the non-ideal study |
| cells/ | generated schematics, committed and checked against the rebuilt ones |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with its inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheets and study reports |
