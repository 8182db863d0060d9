# gileak

gileak characterises the standby leakage of sky130 flip-flops, latches and clock gates per stored state and per temperature, and writes Liberty that OpenSTA and Yosys read. Every figure comes from the project's own ngspice runs on the kit's BSIM4 models on the kit's netlists as they stand, which give no source or drain areas and no wiring, so neither the leakage of the drawn junctions nor wiring and diffusion capacitance is in any figure. The runs take the tt models at 1.80 V and -40, 25, 125 and 150 C. The device models are not qualified above 125 C, so every 150 C figure in the libraries, in the leak, cap and estimate tables and in the cell stages' reports is marked as extrapolated.

## Set-up

On a fresh machine with the `chip` tools (ngspice 45 with libngspice, OpenSTA, Yosys, the sky130A kit in `$PDK_ROOT`):

    make lib      # builds the venv, measures every cell at every corner, writes build/lib/
    make check    # unit and simulation tests, the libraries, the OpenSTA and Yosys reads, OpenSTA's leakage, signoff

The venv is made from Debian's `python3` (3.13), because InSpice 1.7 needs Python 3.12 or newer. `requirements.txt` pins every package the project imports.

## Tools the project needs

| Tool | Used for |
| --- | --- |
| ngspice 45 and libngspice | every measurement (libngspice through InSpice, one worker process a core) |
| OpenSTA (`sta`) | reads every written Liberty file, where any warning fails, and reports each cell's leakage, which must match the leak tables within 1 % |
| Yosys | maps small designs with each written library |
| `signoff` | the project's sign-off: `signoff run signoff/gileak.toml` for the hd cells and `signoff run signoff/gileak-hdll.toml` for the hdll twins |

`make check` ends with `signoff run` on both configurations. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item still failing stands in `signoff/pending` with its reason, and `make check` prints that list. The hdll configuration simulates the netlist that `gileak convert` writes, the one every hdll stage reads; while every hdll cell misses the kit median no hdll library is written, so its last line is `SIGNOFF OPEN` with the liberty, logic, arcs and reference checks listed.

## Stages

| Command | Reads | Writes |
| --- | --- | --- |
| `gileak convert` | the kit's CDL (`--kit sky130_fd_sc_hdll`), the kit's model bins | `build/kit/KIT.spice`: each described cell of the kit as an ngspice netlist of the `sky130_fd_pr__` subcircuits with w, l, m, mult, sa, sb and sd; an nfet_01v8 narrower than its bins is drawn as special_nfet_01v8, and any other device outside the bins stops the stage by name |
| `gileak sweep` | kit models, the cells' device geometries | `build/devices/FLAVOUR.npz`: currents of each flavour over geometry, temperature and bias |
| `gileak fit` | `build/devices/` (the fit-set temperatures for the fit, the corner temperatures for its gate), `signoff/pending` | `build/fit/FLAVOUR.json` and `_validation.csv`, `build/report/fit_errors_FLAVOUR.png`, `fit_summary.rst` and `fit_bias.rst` (the signed off-current error of every drawn geometry); fails when a geometry that misses the gate at a corner temperature is not listed in `signoff/pending`, or when a fit needs more than half its evaluation limit |
| `gileak stability` | `build/devices/`, `build/fit/`, `signoff/pending` | the `stability` section of each fit record and `build/report/fit_stability.rst`: every flavour's table moved by one part in a million at two fixed seeds and fitted again over the worker pool; fails when a flavour whose form, verdicts, headroom or validation errors (1 % of the bound) moved is not listed in `signoff/pending`, and the estimator leaves such a flavour out |
| `gileak sigma` | kit models (the `tt_mm` section), the seed table `gileak/devices/sigma_seeds.toml`, `signoff/pending` | `build/sigma/FLAVOUR.json` and `.csv`, `build/report/sigma.rst`, `sigma_histograms.png` and `sigma_pelgrom.png`: the threshold-voltage sigma of each geometry of the device sweep, inferred from 400 mismatched instances, with the card reference and the constant-current reference; a geometry that misses either is left out of the results and must stand in `signoff/pending` |
| `gileak leak` | kit netlist and models, cell descriptions | `build/leak/CORNER/CELL.csv`, its job record and `CELL.timing.csv` (the CPU time of each state's operating point) |
| `gileak estimate` | kit netlist, cell descriptions, `build/fit/`, the leak tables, `signoff/pending` | `build/estimate/CORNER/CELL.csv` (each state, its supplies and parts, and the playback) and `CELL.devices.csv` (each device's parts), `build/report/estimate.rst` and `estimate_errors.png`; fails when a cell and corner that misses 5 % or 1 pW against the leak stage, or that the fit leaves out, is not listed in `signoff/pending` |
| `gileak cap` | kit netlist and models, cell descriptions, the compare verdicts | `build/cap/CORNER/CELL.csv`; without `--cell` it measures no cell that compare leaves out of every library, so `make lib` runs it after `compare` |
| `gileak compare` | the 25 C leakage table, the shipped tt_025C_1v80 library | `build/compare/`: median error per cell and per stored value, the verdict of every compared cell |
| `gileak lib` | the tables above, the compare verdicts, the kit's Liberty header and LEF | `build/lib/CORNER/CELL.lib`, `build/lib/CORNER.lib` (every passing cell) |
| `gileak report` | the tables above | `build/report/tables.rst` |
| `gileak verify` | every written Liberty file, the kit netlist (ngspice executable) | `build/verify/CORNER/CELL.csv`; fails on any figure off its bound |
| `gileak histograms` | the verify and compare tables | `build/report/verify_errors.png`, `build/report/kit_errors.png` |
| `python -m gileak.power` | every written Liberty file, the leak tables | `build/power/report_power.csv`: OpenSTA's leakage of each cell and input combination against the table; fails past 1 % |

`make lib` runs `gileak sigma` on every geometry of the device sweep; `make check` runs it on the fixed list `SIGMA_CHECK` in the `Makefile` (the geometries the cells draw and one length ladder) and then `make sigma-gate`, which fails while any judged geometry misses either reference, listed or not. `gileak sigma --geometry FLAVOUR:W0.42_L0.15` runs one geometry, and a geometry the seed table lacks stops the stage by name (`python -m gileak.devices.sigma seeds` adds the missing ones and never changes a written seed).

The hdll twins are described in `gileak/cells/hdll/` with `kit = "sky130_fd_sc_hdll"`. A cell stage takes the kit of its described cells (or `--kit`, which must agree), reads that kit's netlist, Liberty header and LEF, and writes below `build/hdll/` for hdll (`build/hdll/leak/`, `build/hdll/lib/` and so on), while the device stages stay in `build/`. `make lib` runs `convert`, `leak`, `cap`, `compare`, `lib` and `report` for the hdll cells after the hd ones, and `make check` runs `verify`, `histograms`, the OpenSTA and Yosys reads and the power check on both. Where every cell of a kit misses the kit median, no library of it is written, and those checks say so and pass over it.

Each cell stage takes `--cell NAME` and `--corner NAME` to run part of the library, and `--cells DIR` to read cell descriptions from a folder of your own (the keys are in `doc/cells.rst`). `sweep`, `fit`, `stability` and `sigma` take `--flavour NAME`, and `--cells DIR`, whose described cells give the sizes the sweep covers, and refuse `--cell` and `--corner`. Without `--flavour` they cover the five flavours of the specification and every flavour that a described cell draws (`sky130_fd_pr__special_pfet_01v8_hvt` for some latches), each with its bins read from its cards, and a flavour the kit's models lack stops them by name. `fit`, `stability`, `sigma`, `compare` and `estimate` hold their misses against the pending list named by `--pending FILE` (`signoff/pending` by default), read it before any work and write nothing when their misses disagree with it; a fit record holds the SHA-256 of its device table's contents, and every stage that reads a record refuses one whose table has changed since; `estimate` names each cell that the fit records cannot serve (a flavour or size they do not hold), estimates the rest, writes their tables, leaves its report as it was and then fails. Two stages never run on one `--build` folder at once: the second stops and names the first. `bin/gileak` runs the package from the checkout with the project's venv.

The method is described in `doc/design.rst`, the figures of the last full run in `doc/results.rst`, and the review findings with the tests that cover them in `doc/design_review.rst`.
