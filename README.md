# ebbcurrent

ebbcurrent characterises the sky130_fd_sc_hd standard cells with ngspice 45. It reads the kit's SPICE netlists, sweeps every transistor that the cells hold into current and terminal-charge tables, proves the tables by playing them back in ngspice, fits first-order delay parameters to them and, from Release 2, writes Liberty timing in NLDM and CCS form. Every number that it writes comes from its own ngspice runs.

## 1 Design

The flow runs in stages that hand files to each other under `build/`. The stages built so far are listed below.

| Stage | Reads | Writes | Module |
|---|---|---|---|
| Inventory | the kit's cell netlists | distinct devices (model, W and L in um, parameter text as written) | `ebbcurrent.netlist` |
| Device sweeps | device list | `build/tables/CORNER/MODEL_wW_lL.npz` | `ebbcurrent.devices`, `ebbcurrent.tables` |
| Fits and studies | tables, ring and chain runs | R_eff, Cg and Cd per um, ring and taper figures, histograms | `ebbcurrent.fits`, `ebbcurrent.studies`, `ebbcurrent.reports` |
| Function and arc states | cell netlists, one DC deck a cell | truth tables, Liberty functions, arc states with when and sdf_cond | `ebbcurrent.cells` |
| Cell characterisation | arc states, the kit Liberty's header values and index grids, device fits | delay, transition, input charge and output current vectors on refined grids, and each pin's charge between the slew thresholds in every state of the other inputs | `ebbcurrent.kitlib`, `ebbcurrent.characterise`, `ebbcurrent.ccs` |
| Liberty | characterised cells, the kit LEF's areas, `signoff/excluded.toml` | `build/lib/ebbcurrent__tt_025C_1v80.lib` (NLDM, pin capacitance, CCS output current, receiver capacitance) and its clkinv_8 sample | `ebbcurrent.liberty` |
| First-order arc estimates | Liberty, cell netlists, device fits | 0.69 R_eff C summed over the switching stages of every arc state against its measured delay, `build/reports/first_order_arcs_tt.{png,txt}` | `ebbcurrent.arcs`, `ebbcurrent.reports` |
| Mapping and SDF | Liberty, `synth/designs/*.v`, `synth/map.ys`, `sta/sdf.tcl` | netlists mapped by Yosys and ABC, cell counts, SDF written and read back by OpenSTA | `ebbcurrent.synth` |
| Timed paths | Liberty, mapped netlists, `sta/paths.tcl`, the kit's cell netlists | OpenSTA arrivals under `set_case_analysis` against ngspice runs of the same netlist with the same input vector | `ebbcurrent.paths` |
| Verification | tables, Liberty, direct runs | DC and transient table playback, step responses, model-card hand values, pin capacitance under a constant current and against the devices, CCS rebuild and receiver capacitance against direct runs | `ebbcurrent.verify`, `ebbcurrent.bench` |
| Sign-off record | sign-off's report of every cell | `reports/signoff_full_tt.txt`, with the verdict, every figure, the commit and the digest of the measuring sources | `ebbcurrent.record` |

`ebbcurrent.stages` runs the stages in order and `ebbcurrent.cli` parses the commands.

Every simulation goes through one runner (`ebbcurrent.spice`). Decks are templates under `ebbcurrent/decks/`, filled with `string.Template`, and each deck holds a whole table. Results are cached under `build/cache/KEY/`, where the key is the SHA-256 of the rendered deck, the ngspice version (the `ngspice-NN` of `ngspice --version`) and the digests of every model file that the header reaches. Runs go to a pool of two joblib workers, one run folder each, with ngspice held to one thread. A run that exits non-zero, prints an error line or leaves a data file missing or short raises `SimulationError`, and nothing is defaulted.

OpenSTA runs the project's Tcl under `sta/` through `ebbcurrent.opensta`, which fails on a missing `sta`, a non-zero exit and any `Error` or `Warning` line, and keeps the log beside the run.

The project's own decks load `libs.tech/combined/sky130.lib.spice` at the corner's section and set `.temp` to the corner's temperature. Under a sign-off bench the text of `$SIGNOFF_HEADER` takes the place of both lines.

### 1.1 Device tables

Each distinct (model, W, L) is swept once per corner with the body at its rail. One deck runs the DC sweep of Vds over Vgs in 25 mV steps and one transient of gate ramps at every Vds row and drain ramps at every Vgs level. The grid runs 0.4 V past each rail, so that a settled output lies inside the table, and the part from 0 to VDD is the 73 by 73 grid from which every fit is taken. Terminal charge is the integral of the gate and drain source currents along those ramps, less the DC current of the same deck, so it holds the overlap and junction charge. A pfet is swept with its source and body at VDD and stored in source-referred magnitudes, with polarity -1 in the file's record.

### 1.2 Cell characterisation

The function of each cell comes from an ngspice DC run over every input vector, reduced with sympy's SOPform. Each input, output and side state in which the output follows the input is one arc state, written as its own timing group with `when` and `sdf_cond`. One deck runs a cell's arc states over the whole grid and the centres of its grid cells, one transient a point with the input rising and then falling, through 0 V sources that give the load current and the input charge. Each grid point also gives an output current vector (10 to 20 points placed on the output voltage from 1% to 99% of the swing, the current into the load at each) and, per input pin, the receiver capacitance of each half of the input swing. The first grid is the kit's index_1 and the cell's own index_2, and a grid cell whose centre misses the interpolated table, or the CCS waveform rebuilt there, by more than half of max(5%, 2 ps) gets both midpoints added, three passes at most. A cell that still misses is left out of the Liberty by `signoff/excluded.toml` and stands in `signoff/pending`.

The rise_capacitance and fall_capacitance of an input pin are its input charge between the 20% and 80% crossings of that edge, over 0.6 VDD, at the fourth slew of the kit's index_1 (0.1225 ns) with every output at the fourth load of the kit cell's own index_2, the largest over every state of the other inputs. OpenSTA loads a driver with the pin capacitance alone and passes the driver's transition on to the next stage, so the written value is the mean capacitance that the pin presents while its input crosses the slew window, which gives a driver that acts as a current source in that window the right transition. capacitance is the mean of the two. The receiver capacitance tables keep both halves of the swing at the same load.

The designs under `synth/designs/` (an 8-bit adder mapped by ABC, the same adder built of fa_1 by hand, a 4-bit comparator, a 4-bit 4-to-1 mux and an 8-bit parity tree) are mapped with the written Liberty and their SDF is read back. A design that instantiates a cell left out of the Liberty stands in `signoff/pending` by name, and one that instantiates a cell outside the configuration in hand is named as such.

Only the sample `lib/ebbcurrent_sample__tt_025C_1v80.lib` (clkinv_8 alone) is committed, and sign-off holds it equal to a fresh build. The datasheet of Release 2 is `doc/release2.rst`.

### 1.3 Sign-off

Sign-off is the machine's `signoff` command, which the project needs and does not ship. It checks the written Liberty with OpenSTA, Yosys and its own ngspice runs, runs the project's benches (`python -m ebbcurrent bench NAME`) under its own model header and judges the specification rows. Only a last line of `SIGNOFF PASS` counts as signed off. Two configurations judge one library, and both include the locked limits file `signoff/ebbcurrent.limits.toml`.

| Configuration | Cells | Run by |
|---|---|---|
| `signoff/ebbcurrent.toml` | the CI sample: clkinv_8, nand2_1 and buf_1, which mapping needs, and xnor2_1 | `make test`, in CI |
| `signoff/ebbcurrent-full.toml` | all eight library cells | `make full`, outside CI, whose record `reports/signoff_full_tt.txt` is committed |

Both configurations time the paths of the designs that their cells map. A unit test fails when the record of `make full` is missing, garbled, older than the measuring sources by its digest, or ends in a verdict other than PASS or OPEN on rows that the gate rule accepts. Items not met or not built yet stand in `signoff/pending`, one row each with its reason, and so does each test case that fails and is kept as a listed miss (marked as a strict xfail in pytest, so that a case that starts to pass fails the tests until its mark and its row go). `python -m ebbcurrent pending` judges every row by its key against both configurations, never by its wording: a `plan:` row names the figures that it defers and fails once either configuration judges one of them, a row of a left-out part stands only while `signoff/excluded.toml` lists the part with the digest of the measuring sources in hand, a `test:` row needs its strict xfail, and no row may name an accuracy gate. The key forms are listed at the head of `signoff/pending`.

## 2 Set-up

The tools below must be on the PATH. `PDK_ROOT` must name the folder that holds `sky130A`.

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| signoff | sign-off of the Liberty, the benches and the specification rows |
| sta (OpenSTA 3.1.0) | the ccs bench's record of OpenSTA's ccs_ceff delays, the timed paths and the SDF read-back |
| yosys (0.69) | mapping of the designs under `synth/designs/` |
| Python 3.11 or later with venv | the package and its tests |

Two commands do the whole set-up:

```
make run     # installs into .venv and runs the main job at tt over every cell, the Liberty included
make test    # unit tests, a build of the CI sample from an empty cache, sign-off and the pending list
```

`make test` fails when sign-off fails or when a row of `signoff/pending`, or an item that sign-off left open, is an accuracy gate. More targets serve work and measurement:

| Target | Work |
|---|---|
| `make full` | the main job over every cell, sign-off on `signoff/ebbcurrent-full.toml` and the record `reports/signoff_full_tt.txt` |
| `make lib` | the Liberty and its sample from the cache (`CELLS=ci` for the CI sample alone) |
| `make bench` | the main job from a cold and a warm cache, with decks, model loads, points, wall and analysis time, peak memory and the size of the Liberty |
| `make report` | the histograms and figures of a run into `reports/`, the first-order arc histograms among them |

A run of every cell also renews the errors and digests of `signoff/excluded.toml`, because it has just measured each listed miss again. `python -m ebbcurrent bench synth --lib LIB` maps the designs and reads their SDF back, while the simulating benches run only under the model header and netlist that sign-off names in its environment. After sign-off, `python -m ebbcurrent median` draws the kit median by arc class into `reports/`.

The datasheets are `doc/release1.rst` and `doc/release2.rst`, and the design review table is `doc/design_review.rst`.
