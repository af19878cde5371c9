# draftsizer

draftsizer sizes odd-phase sinusoidal oscillators built from VD-DIBA low-pass stages on the SKY130 PDK, after Electronically Tunable Voltage-Mode Multiphase Sinusoidal Oscillator with Low Output Impedance Nodes Employing VD-DIBAs (section 4). It takes a design file with the target frequency, the phase count, the supply and the amplitude, sizes every cell from gm/ID tables that it sweeps from the kit's models and from small-signal runs of the sized cells, and writes a design record (design.json), the schematics and the layouts. Its first block, mso3, is a three-phase 1 MHz oscillator at 1.8 V with an enable. Each stage is an OTA that charges a grounded MiM capacitor, followed by a unity differential buffer whose gain is set by R1 and R2, and an amplitude loop holds the ring at about 250 mVpp by shunting part of R1 with a triode device.

## Status

The cells of mso3 are listed in the following table with how far each has come.

| Cell | Content | Sized | Schematic | Drawn | DRC, LVS and extraction clean | Benched in CI |
|---|---|---|---|---|---|---|
| mso3_cap | MiM array of the three stages | yes | yes | yes | yes | ring study, osc.sp |
| mso3_res | R1a, R1b and R2 of the three stages | yes | yes | yes | yes | ring study, osc.sp |
| mso3_ota | degenerated OTA | yes | yes | yes | yes | ring study, osc.sp |
| mso3_buf | differential difference buffer | yes | yes | yes | yes | ring study, osc.sp |
| mso3_agc | amplitude detector, integrator, gate filter, precharge and control devices | yes | yes | no | no | osc.sp |
| mso3_core | the three stages and the loop | yes | yes | no | no | osc.sp |
| mso3_bias | reference, mirrors, vcm, enable and supply header | yes | yes | no | no | osc.sp, powerdown.sp, operating points |
| mso3 | the whole block | yes | yes | no | no | osc.sp, tuning.sp, powerdown.sp |
| amux3 | 3:1 analog mux and pad | no | no | no | no | no |

Until mso3 is drawn, signoff judges every row of the specification on its schematic (the items ROW/schematic); signoff/pending gives what is not met yet. The datasheet of the block is doc/mso3.rst, with doc/ota.rst, doc/buffer.rst and doc/passives.rst for the cells.

## Set-up

Two commands, run from the root of a fresh clone, do all the work:

```
make          # virtual environment, device tables, sizing, schematics and layouts into build/
make test     # virtual environment, device tables and sizing when out of date, then pytest and the board check
```

Both need python3 with its venv module, make, and the package index for the packages in requirements.txt. The first command makes .venv and renews it whenever requirements.txt changes. Both stop with one line naming what is missing when PDK_ROOT does not hold the sky130A kit or when ngspice, magic, netgen, klayout or signoff is not on PATH. On Debian, `apt-get install python3-venv make` gives the system part, and .ci/run does that before the two commands.

## Make targets

The targets are given in the following table. The times are rough wall times on eight cores: those of CI's steps from the clean-clone CI run of commit de8ad69 (doc/mso3.rst, section 10, gives them pinned to two cores as well), the others from single runs on working copies. pytest runs in as many processes as `nproc` gives (JOBS).

| Target | Runs | Time | In CI |
|---|---|---|---|
| `make` | device tables, the size step, schematics into build/cells, layouts into build/gds | about 1 minute | yes |
| `make test` | pytest and the board check | about 2 minutes | yes |
| `make ring` | transistor-level ring study at four points against the tool | about 2 minutes | yes |
| `make signoff` | the non-ideal study, the ring study, the block's operating points and `signoff run signoff/mso3.toml`: DRC, LVS, extraction, every row on the schematic with osc.sp, tuning.sp and powerdown.sp, and the planted faults | about 9 minutes | yes |
| `make cells` | renews the committed schematics in cells/ | with make | no |
| `make block` | the mso3 schematic's operating point at every corner and crossing, en high and low | about 1 minute | with make signoff |
| `make osc`, `make osc-cold` | osc.sp with `signoff sim` at the three corners, over 20 samples and at ss, -40 C, 1.62 V | about 5 minutes | no |
| `make tuning`, `make powerdown` | tuning.sp (with osc.sp for 5 uA) and powerdown.sp at the three corners | about 5 minutes each | no |
| `make osc-silicon`, `make osc-doc` | osc.sp with every res_xhigh_po at its silicon value, then doc/osc_tables.rst | about 4 minutes | no |
| `make crossings`, `make crossings-doc` | osc.sp and powerdown.sp at the three corners and every crossing, then doc/crossing_tables.rst | about 10 minutes | no |
| `make convergence` | osc.sp and tuning.sp at the 10 ns step limit and at 2.5 ns, compared run against run | about 40 minutes | no |
| `make solver` | osc.sp and tuning.sp without KLU, compared run against run with the KLU runs | about 10 minutes | no |
| `make loop`, `make loop-silicon`, `make loop-doc` | loop.sp on mso3_core with the bench's bias at four points and over 20 samples, then doc/loop_tables.rst | about 15 minutes | no |
| `make loop-gates` | the control gates' ripple in loop.sp's runs at tt and ss, -40 C, 1.62 V against the size step's figure | seconds, after make loop | no |
| `make clipped` | the loop-less ring started 0.6 V out of balance at each of the four points' smallest R1/R2, over 20 samples | about 15 minutes | no |
| `make ring-extracted`, `make ring-silicon` and their `-doc` targets | the ring study on the extracted cells, and with silicon resistors | about 5 minutes each | no |
| `make study`, `make study-doc` | the non-ideal study against the behavioural ring | about 1 minute | with make signoff |
| `make wiring` | renews designs/mso3_wiring.toml from the extraction until the design choices repeat | up to four builds | no |

## How the tool runs

The package runs as `python -m draftsizer` from the root and is never installed, so a patched copy of the project runs its own code. `make` runs `python -m draftsizer gmid` (device tables in build/gmid), `size` (build/mso3/design.json), `netlist` and `layout` in turn. Each cell's sizing is a module of draftsizer/cells, and each drawn cell's generator a module of draftsizer/layout; the two meet only in design.json. The size step chooses vcm, the OTA and buffer sizes and the MiM count a stage that centres the frequency between its limits, with the drawn cells' wiring from designs/mso3_wiring.toml in its models and in the cells' own AC runs. It picks the R1a and R1b counts, the control device, the detector, its replica string, the integrator, the gate filter and its bypass timer, and prints the ripple at the control gates and the phase-spacing budget, and the reference, mirrors, vcm string and header of mso3_bias, and it prints the ring's threshold and frequency with every res_xhigh_po at its silicon value beside the simulated ones, since ngspice drops that resistor's temperature coefficient, and with the buffers at mso3_bias's reference current of each corner beside those at the design's 1 uA. The netlist step writes vcm into cells/mso3_operating.spice, which every bench reads, and prints the block's instance counts.

`python -m draftsizer board` checks the paper's own board and simulation cases against the ideal equations and exits non-zero on a miss. `python -m draftsizer convergence COARSE FINE` compares two signoff runs of osc.sp and tuning.sp run against run and exits non-zero where a verdict, an outcome or a figure differs past its tolerance. `python -m draftsizer wiring`, after an extraction, writes the wiring at every stage node and inner node of the drawn cells, and CI compares the committed file with one written from its own extraction. The ring and loop studies fail on a miss that signoff/pending does not list.

## Sign-off

The project needs the `signoff` command of this machine, which judges what the project has built (DRC, LVS, extraction, the specification and the planted faults). It is run as `signoff run signoff/mso3.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

signoff/pending lists, one row each, every figure of the specification that is not met yet and every cell, row and fault that is not built yet, with the reason. It starts as the locked list, whose rows the project may drop or narrow; the project adds rows of its own under build: (a part not built yet) and miss: (a case of its own that fails), and a row whose reason starts with 'tool:' for a fault of signoff itself. A row is removed once nothing fails under it. CI prints the list at the end of every run, with each step's wall and CPU time and its estimate on two cores.

## Files

The folders of the project are listed below.

| Folder | Content |
|---|---|
| draftsizer/ | the tool: design file, kit data, ring theory, board check, array placement, schematics, the benches' post scripts and comparisons, and the study runners |
| draftsizer/cells/ | the sizing of each cell |
| draftsizer/layout/ | the layout generators |
| designs/ | the design file (mso3.toml) and the wiring file |
| benches/ | ngspice decks: the OTA and buffer benches, the transistor-level ring, the loop bench, the block's osc, tuning and power-down benches and the behavioural ring of the non-ideal study |
| cells/ | generated schematics, committed and checked against the rebuilt ones |
| signoff/ | sign-off configurations (mso3.toml in CI, mso3_crossings.toml out of it), the locked limits and the pending list |
| tests/ | pytest, with its inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheets and study reports |
