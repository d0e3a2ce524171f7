# abvar

abvar checks whether the shipped sg13g2_stdcell corners of the IHP SG13G2 kit cover the delay spread that logic running hot in vacuum will really see, and writes the derates to sign off with. It is a Python library and an `abvar` command. Every number it writes comes from its own ngspice runs on the kit's PSP models and on netlists extracted from the kit's cell layouts.

The method follows the electrothermal energy-delay paper (Simultaneous Optimization of Supply and Threshold Voltages, sections 2 and 3): an alpha-power delay law fitted per arc over supply and temperature, the threshold coefficient k measured on the kit's devices, a self-consistent junction temperature, then fixed-seed Monte Carlo at that temperature. `doc/method.rst` describes what is built so far, and `signoff/pending` lists what is not.

## Setting up and running

On a fresh machine, from the project's root:

    python3 -m venv .venv && . .venv/bin/activate && pip install -e '.[test]' && abvar run --sample ci
    python3 -m venv .venv && . .venv/bin/activate && pip install -e '.[test]' && tests/ci.sh

Both install into a virtual environment `.venv/` in the project's root, so they also work where `python3` is a distribution's own and refuses a plain `pip install` (PEP 668). On Debian that needs the `python3-venv` package. Later commands run in the same shell, or after `. .venv/bin/activate`.

The first command extracts the eight library cells, measures Vth and k, sweeps the four CI sample cells over supply and temperature, fits their alpha-power laws, measures the power of all eight cells, solves the junction temperature of the reference mission's four cases and characterises the sample at the three kit corners and the four mission corners. It writes one Liberty file per corner under `build/lib/`. Before the Liberty is written, the local Monte Carlo at the four mission corners gives the POCV sigma tables that go into the mission corners' libraries, and after it a second simulation at every mission corner and OpenSTA check them (`reports/pocv.md`). It then runs the global-and-local Monte Carlo at the four cases' supply and junction temperature and compares its spread with the corner tables in `reports/coverage.md`. Each mission corner's global derate G is the ratio of that spread's tolerance bound, which lies beyond its 3σ point with 80% confidence, to the corner's own tables, at the point where the study puts it furthest out. That point alone then runs on more seeds of the study's range, up to 200 samples, and G is the furthest such ratio over every arc of the cell there on all of them. Last, it runs the Monte Carlo of 16-stage cell chains at the four mission corners, turns them into AOCV derates against logic depth with each corner's global derate multiplied in, plays them back in OpenSTA at every depth from 1 to 16 on a mixed chain and on each cell's own chain, and writes one AOCV file for each mission corner that passes under `build/aocv/` (`reports/aocv.md`). Last of all, Yosys maps a 5-bit adder with a parity tree onto each of the seven libraries, OpenSTA times it and writes SDF that it reads back, and the longest paths that a vector pair sensitises, one ending on a rising and one on a falling output, are simulated whole in ngspice and held to 10% in both analyses. The same stage holds OpenSTA's arrivals on the 16-stage nand3_1 and buf_1 chains to their nominal ngspice decks at depths 1, 4, 8 and 16, also to 10% in both analyses (`reports/paths.md`). CI chains buf_1 and nand3_1 with 8 samples a set. CI's local study takes one sample cell a mission corner (nand3_1 at mission_slow_hot and mission_fast_cold, inv_8 at mission_slow_cold and mission_fast_hot) with 30 samples. CI's global-and-local study takes the same cells and both chain cells at every case, because an AOCV file's global derate must bound every cell with a table in it, with 50 samples and 200 at the point that sets each G (`reports/budget.md` gives the reasons). The full run takes every cell everywhere with 200. These counts and every study's seeds, a range of its own at each case or mission corner, form the sample plan in `abvar/sampleplan.py` (`doc/method.rst`, Sample plan). The second command runs the same flow, then `signoff run signoff/ci.toml`, prints `signoff/pending` and runs the pytest suite. `.ci/run` installs what CI needs and calls the second command.

## Corners

| corner | models | Vdd | temperature | signs off |
| --- | --- | --- | --- | --- |
| typ_1p20V_25C | mos_tt | 1.20 V | 25 °C | the kit's typical corner, held to the kit's tables |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 °C | the kit's slow corner, held to the kit's tables |
| fast_1p32V_m40C | mos_ff | 1.32 V | −40 °C | the kit's fast corner, held to the kit's tables |
| mission_slow_hot | mos_ss | Vdd min | Tj of the slow hot case | late timing of the hot die |
| mission_slow_cold | mos_ss | Vdd min | Tj of the slow cold case | late timing of the cold start |
| mission_fast_cold | mos_ff | Vdd max | Tj of the fast cold case | early timing of the cold start |
| mission_fast_hot | mos_ff | Vdd max | Tj of the fast hot case | early timing of the hot die |

The kit's lv devices show temperature inversion: at Vdd min some arcs are slowest cold, and at Vdd max some are fastest hot. Late timing therefore signs off at both slow mission corners and early timing at both fast ones. The hot cases take the mission's hot ambient with its activity and other power, and the cold cases its cold ambient with leakage only (a die just powered or idling). For the reference mission the four junction temperatures are 116.2, −55.0, −55.0 and 127.7 °C (`reports/thermal.md`). A corner below −40 °C lies outside the range the kit's cards were fitted on and is marked extrapolated in its Liberty header and in every report.

The flow needs these tools on the machine:

| tool | used for |
| --- | --- |
| ngspice 45 | every simulation, with `PDK_ROOT` pointing at the kits (default `/opt/pdk`) |
| the ihp-sg13g2 kit | PSP models, `.spiceinit`, cell layouts and LEF |
| `signoff` | extraction (`signoff extract`) and the project's sign-off (`signoff run`) |
| OpenSTA 3.1.0 (`sta`) | reading the mission libraries with their sigma tables and timing a three-stage path in POCV mode (`abvar pocv-check`), timing the AOCV chains plain, derated and in POCV mode (`abvar aocv`), and timing the mapped adder with and without its SDF (`abvar paths`) |
| Yosys 0.69 with its ABC | mapping the adder onto each written library (`abvar paths`) |

The Python packages are numpy, jinja2, liberty-parser, tqdm and scipy. The alpha-power and leakage laws are fitted with `scipy.optimize.least_squares`, not scikit-learn, because both laws are nonlinear in their parameters and the fit needs bounds (1 ≤ α ≤ 2, 0 < Vth0 < 1.0 V), which scikit-learn's regressors do not offer for a user-defined law.

The kit has no global statistics at ss or ff and no section that combines global and local variation, so abvar generates one at run time from the kit's own text (`doc/kit_notes.rst`).

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means everything that failed stands in `signoff/pending`, which is not a sign-off.

## Commands

| command | does |
| --- | --- |
| `abvar run --sample ci` | every stage below on the CI sample, from extraction to Liberty |
| `abvar extract` | `signoff extract` on all eight cells into `build/extracted/` |
| `abvar vth` | Vth(T) and k of `sg13_lv_nmos` and `sg13_lv_pmos`, report in `reports/vth.md` |
| `abvar sweep` | arc delays at two table points over Vdd 1.0 to 1.4 V and −60 to 160 °C, tt models |
| `abvar fit` | the alpha-power law of each arc and its check on unseen points, report in `reports/alpha_power.md` |
| `abvar power` | energy per toggle and leakage of every cell over the same grid, report in `reports/power.md` |
| `abvar thermal` | junction temperature of a mission's four cases (slow and fast supply, hot and cold ambient), report in `reports/thermal.md` |
| `abvar nldm` | delay, transition, internal energy, pin capacitance and leakage tables at the kit and mission corners |
| `abvar mc --study local` | the local Monte Carlo at the four mission corners (mos_ss_mismatch at the slow ones, mos_ff_mismatch at the fast ones) over the sigma grid and its checkpoints |
| `abvar pocv` | the sigma tables from that study and their check at the checkpoints, missed timing groups listed in `signoff/pending` |
| `abvar liberty` | one Liberty file per corner under `build/lib/`, the mission corners with their sigma tables |
| `abvar pocv-check` | a second simulation of the written sigma tables at one grid point of each mission corner, and OpenSTA on a three-stage path through each mission library, report in `reports/pocv.md` |
| `abvar mc` | the global-and-local Monte Carlo at the four cases' supply and junction temperature, at twice the nldm step, after the composition check of its model section |
| `abvar coverage` | μ ± 3σ of that study against the kit's slow and fast tables and the mission corners' tables, with the late and early end of the temperature span of each arc, and each mission corner's global derate G, whose point it first runs up to 200 samples, report in `reports/coverage.md` |
| `abvar chains` | Monte Carlo of the single-cell and mixed 16-stage chains at the four mission corners, on the mismatch sections and, for the mixed chains, the global-and-local section, with a nominal deck of each |
| `abvar aocv` | AOCV derates against depth from those chains, their playback in OpenSTA, the POCV chain check and one AOCV file for each passing mission corner under `build/aocv/`, report in `reports/aocv.md`, each miss and each cell without a global derate to stand in `signoff/pending` |
| `abvar derate-check` | each mission corner's global derate G against a global-and-local draw of 300 samples on seeds of its own, at the point that sets G and at every point of the cells with AOCV tables, report in `reports/derate_check.md`, each miss to stand in `signoff/pending`; its 2400 decks do not fit CI's hour, so CI does not run it |
| `abvar paths` | the adder of `abvar/synth/` mapped by Yosys onto every written library, timed by OpenSTA with its SDF written and read back, and its longest sensitised paths simulated whole in ngspice at all seven corners, with the nand3_1 and buf_1 chains against their nominal decks, report in `reports/paths.md`; an arrival more than 10% off ngspice fails |
| `abvar levers` | the cost of the global-and-local study's sample decks split by arc state, and the study's step against the nldm step on the same seeds (`abvar report mc-levers` writes it into `reports/budget.md`); with `--study local`, the local study's step against the nldm step on the same seeds (`abvar report local-levers`), and with `--study local --lever trains`, pulse trains against a transient a point (`abvar report local-trains`) |
| `abvar levers --study chains` | σ of the chain decks at their step against the nldm setting on the same seeds, with the cost of each cell's chain deck and its start-up |
| `abvar pocv-grid` | candidate sigma grids against a lattice twice as dense, on a few seeds (`abvar report pocv-grid` writes it into `reports/pocv.md`) |
| `abvar publish` | copies `build/lib/*.lib` and `build/aocv/*.aocv` to the committed samples under `lib/` |
| `abvar timestep` | the timestep study of `reports/budget.md` |
| `abvar report signoff` | `reports/signoff.md` from the last `signoff run signoff/ci.toml` |
| `abvar report ci-times` | the CI section of `reports/budget.md` from `build/ci_times.tsv`, which `tests/ci.sh` writes |

`--mission FILE` gives `abvar power` and `abvar thermal` another mission profile than the reference one in `abvar/missions/reference.toml`, which is an example input. A profile holds the mission's physics, and it may also set `samples` and `seed_base` to change the full run's sample count and move its seeds. `--cells` and `--corners` narrow any stage, and `-j N` sets the number of ngspice workers (default one a core). Each ngspice job runs in its own folder under `build/runs/`, and a failed job names that folder.

## Repository

| path | holds |
| --- | --- |
| `abvar/` | the package, with deck templates in `abvar/decks/` and the Liberty template in `abvar/templates/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `lib/` | the CI sample's Liberty and AOCV files, generated by `abvar run --sample ci` and `abvar publish` |
| `reports/` | short generated reports, each naming the run that made it |
| `doc/` | method notes, kit notes and the design review table |
| `tests/` | pytest, with inputs in `tests/cases/` and planted faults in `tests/faults/` |

`build/` holds everything a run makes and is never committed.

The modules sit on floors. Every import runs to a lower floor, except among the ground modules, and no stage imports another stage: a stage reads what earlier stages wrote under `build/`.

| floor | modules | hold |
| --- | --- | --- |
| ground | `kit`, `cells`, `spice`, `resultfile`, `pending`, `mission`, `corners`, `chains`, `stascript`, `sampleplan` | the kit's paths and corners, the cell functions and netlists, the deck runner, the result files, the pending rows, the mission profile, the mission corners' names with their Liberty names, the AOCV chains with their stages, loads and drawn compositions, one OpenSTA script run with its log and checks and the reading of its path reports, and the sample plan with every study's count and seeds |
| decks and tables | `arcdecks`, `libtables` | the arc decks (index grid, input ramps, windows, pulse trains, jobs and what they measure), and the Liberty tables of ours and the kit's with their interpolation |
| shared models | `laws`, `sampledecks`, `aocvtables`, `chainsta`, `chaindecks`, `pathsearch` | the alpha-power and leakage laws with their fits and fitted results read back; the Monte Carlo sample decks (seeds, instances, repeat check, collection) with the sigma grid, its checkpoints and the statistics of a sample set; the AOCV statistics (two-sample bound, s(N), derates, interpolation in depth, playback checks) and the AOCV file; the OpenSTA playback of a chain; the chain decks with their windows from the corner's tables and their checks; a mapped netlist read back with its logic and the search for sensitised paths |
| stages | `vth`, `sweep`, `alpha_power`, `power`, `thermal`, `characterise`, `montecarlo`, `sections`, `pocv`, `coverage`, `grid`, `budget`, `opensta`, `aocv`, `paths` | one stage or study each (`aocv` holds the chains and aocv stages) |
| writers | `liberty`, `reports` | the Liberty files and the reports |
| command | `cli` | `abvar` |
