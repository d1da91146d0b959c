# zitrim

zitrim is a Python package on klayout.db that sizes, folds, draws and characterises sub-threshold standard cells for IHP SG13G2. The cells run at 0.30 V, below the threshold of sg13_lv_nmos and sg13_lv_pmos, on the kit's 3.78 um CoreSite row, and abut the kit's sg13g2_stdcell cells. Each cell is compared for area, delay and power with the kit cell of the same function at the same supply.

| Corner | Models | VDD | Temperature |
|---|---|---|---|
| tt_0p30V_25C | cornerMOSlv.lib mos_tt | 0.30 V | 25 C |
| ss_0p30V_25C | cornerMOSlv.lib mos_ss | 0.30 V | 25 C |

## Commands

Both commands run from the repository's root on a fresh machine of the project's kind and do their own set-up.

| Command | What it does |
|---|---|
| `make library` | builds the library under build/: the fitted current models and their report, template, the sizing of every described cell, filtered on its predicted delay spread and trimmed on a nominal ngspice ratio bench of its CDL, with doc/sizing.md, the folding of every cell on the row with its CDL and doc/folding.md, and for the cells whose description names a PCell the layout, LEF, the extracted netlists, and the Liberty files and Verilog models of both corners |
| `make test` | installs the Python packages, runs the unit tests, fits the models, builds the rest of the library, runs the tests of what it built and runs `signoff run signoff/zitrim.toml` |

`make views` copies the generated files that we commit (models/, doc/fit.md and its plots, cells/template.toml, cdl/, doc/sizing.md, doc/folding.md, lef/, lib/, verilog/) from build/. CI never runs it, because sign-off pairs each committed view with the copy that CI has just built and fails on a stale one.

Studies that CI does not rebuild have targets of their own. `make review-cases` runs the decks in benches/review/ on the kit's cells and prints the tables that doc/design_review.rst quotes. `make fit-seeds` replays the fit's acceptance splits with three seed bases against the committed models and writes doc/fit_seeds.md. `make fold-speed` times the reduced and the exhaustive folding search side by side on the generated width sets of tests/cases/folding, with the bounds of the committed template, and writes doc/folding_speed.md. It needs no build, and its times change from run to run, so the note names the commit, date, Python and processor of its run. The library's fold heights are in doc/folding.md, which `zitrim fold` writes in `make library`.

`make spread` measures the delay spread of every cell and of its kit neighbour under the kit's mismatch models, 400 samples a netlist. The run that doc/spread.md names took 121 minutes on 8 cores, of which the kit neighbours took 44, the trimmed shortlists 17 and our committed netlists 39. It fits the spread prediction that the sizing filters on, runs the trimmed shortlist of every cell under mismatch, records each cell's chosen sizes with the hash of their CDL, rebuilds the library on that choice, and then measures our committed CDL, the extracted netlists of the drawn cells and their kit neighbours. It writes studies/spread.toml and doc/spread.md. `zitrim size` reads studies/spread.toml in `make library`, keeps the recorded choice of each cell, and fails when the CDL it would write no longer has the recorded hash, so a change that moves a cell's sizes needs a new `make spread`.

## Tools

The project needs these tools on the PATH. The versions are the ones found on the machine where the library was built.

| Tool | Version | Used for |
|---|---|---|
| signoff | 1.6c | DRC, abutment, LVS, extraction, LEF, originality and the project checks |
| ngspice | 45 | the fit's sweeps, the sizing trim, characterisation and the sizing tests, with the kit's PSP models through its .spiceinit |
| KLayout | 0.30.8, Python module 0.30.12 | template, PCells, GDS and LEF |
| Magic | 8.3.629 | extraction inside signoff |
| netgen | 1.5.321 | LVS inside signoff |
| Python | 3.11 | the zitrim package, pytest, and matplotlib for the plots of the fit report |

The kit is ihp-sg13g2 under PDK_ROOT (default /opt/pdk). ngspice runs with PDK=ihp-sg13g2, which each bench sets itself. Every package that we use was served under its own name, so no substitute is installed.

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which CI prints, and no release is made while a row stands.

## Layout of the repository

| Folder | Contents |
|---|---|
| zitrim/ | the package: one module for each step of `zitrim`, PCells in zitrim/pcells |
| cells/ | one description for each cell, and the committed template |
| models/ | the fitted current, stack and parallel models of each corner, copied from build/ by `make views` |
| studies/ | the record of the spread study, which `make spread` writes and CI only reads. It stays out of models/, since sign-off pairs every file there with a copy that CI has just built |
| cdl/, lef/, lib/, verilog/ | committed views, copied from build/ by `make views` |
| benches/ | the ratio benches that sign-off runs, and the decks of the review cases |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| doc/ | engineering notes, among them the design review table and the characterisation note |
| tests/ | unit tests, with written inputs in tests/cases/ and outside files in tests/fixtures/ |
