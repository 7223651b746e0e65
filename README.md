# Borsix

Borsix is a hard IP block for IHP SG13G2 that multiplies a 4 GHz, 0 dBm LO by six and delivers 24 GHz into a 100 ohm differential load. One sits in each transmit channel of a four-channel 24 GHz radar transmitter that distributes its LO at 4 GHz. A single bootstrapped Gilbert cell does the whole multiplication. Each side of the npn13G2 pair is a current-steering pair of its own, a signal device and a catch device over an NMOS source, so the pair's current is a square wave whose duty the bias sets against a reference. At 50% duty its third harmonic peaks (the pair's second 3f0 maximum). The pair's current reaches the quad's emitters through a current transformer, whose secondaries drive a ten-section lumped delay line into the quad's bases, so the quad is steered by a copy of its own current a quarter period later and self-mixes 3f0 into 6f0. A 5-bit bias code is searched at power-up by a peak detector, a sampled comparator and a small SystemVerilog state machine.

```
rf_in 50 ohm -> balun -> thg_pair -> quadrature -> quad -> interstage -> cascode_out -> tank -> rf_out_p/n (100 ohm)
                  ^ ct      ^ vbias, vref, vlim                                                |
                  |         |                                                                  v
                  +-------- bias_dac <- code[4:0] <- search (SV) <- dout <- samp_comp <- vdet <- peak_det
```

The pair, the quad and the output stage are drawn (`layout/core.py`), and every bench simulates their extracted netlists (capacitance only). The bias DAC, the detector, the comparator and the kit cells between the logic and the analog blocks are schematic, and the balun, the quadrature network and the two tanks are lumped models.

## Results

The figures below come from the clean-clone `.ci/run` of 2026-12-21 on commit 1421e1e, with an empty HOME, under `signoff run signoff/borsix.toml`. The chain runs the whole circuit with its search: every analog block as transistors, the drawn cells extracted, the search logic in Icarus through `d_cosim` and kit standard cells between them. signoff's own table labels these figures "schematic", because the configuration still holds schematic blocks beside the extracted ones. Model figures come from the `model` bench of the same run. Bold figures miss their limit and stand in `signoff/pending` with their attempts and analysis.

| row | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 6f0 output after the search (dBm) | at least -4 | -1.9 | **-4.9** | **-10.3** | +6.0 |
| 6f0 at 22 / 26 GHz after a fresh search (dBm) | at least -7 | +2.0 / -6.6 | -0.1 / **-10.5** | -5.2 / **-17.3** | +7.4 / +1.7 |
| worst harmonic f0 to 8f0 after the search (dBc) | at least 20 | **18.1** | **13.6** | **11.0** | **18.7** |
| worst harmonic before the search, code 16 (dBc) | reported | 18.1 | 13.6 | 11.0 | 18.7 |
| worst harmonic, 0.5 dB / 1.1 degree imbalance and mismatch, 8 samples (dBc) | at least 17 | **16.8 to 18.4** |  |  |  |
| input return loss at 4 GHz (dB) | at least 10 | 14.2 |  |  |  |
| DC power, both supplies (mW) | at most 95 (tt) | 85.0 | 66.4 | 62.5 | 117.5 |
| settled code, and the model's optimum | within one code | 14, 14 | 14, 14 | 16, 15 | 14, 15 |
| model 6f0 against the transistors at the settled code (dB) | at most 1.5 | 0.33 | 0.35 | 0.33 | 0.31 |
| settled code, LO off during the search |  | 31 | 16 | 31 | 31 |
| largest mean current a pair unit can carry, LO on / off (mA) | at most 3.5 | 2.11 / 2.11 | 1.77 / 1.72 | 1.70 / 1.72 | 2.59 / 2.59 |
| detector level at the settled code (V) | 0.15 to 0.35 | 0.212 | 0.172 | **0.127** | **0.438** |
| output outside the n f0 bins (dBc) | at most -40 | -68.8 | -68.3 | -68.5 | -68.2 |
| largest forward Vbc, pair, quad and output stage (V) | at most 0.3 | **0.32** | **0.53** | **0.33** | **0.33** |

| core sweep, no loop | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| optimum code, 0 dBm | 3 to 28 | 15 | 14 | 16 | 15 |
| maxima over codes 0 to 31, 0 dBm | one | 1 | 1 | 1 | 1 |
| curvature of the fitted law at its top (dB/code^2) | 0.009 to 0.084 | 0.024 | 0.013 | 0.015 | 0.034 |
| optimum code / maxima at -6 and +6 dBm | 3 to 28 / one | 13 / **2** and 15 / 1 |  |  |  |
| quarter-period error at the optimum (degrees) | at most 3 | 0.35 | 1.74 | 0.25 | 0.62 |

The search logic meets its own rows in Icarus (`benches/logic_tb.sv`, zero delay): it lands within one code of every optimum from 0 to 31 in half-code steps, on a sharp peak and on a flat top, raises `done` within 12 cycles and has no unknown output from reset on. The same bench also searches the fitted model's 6f0 law at each corner at -6, 0 and +6 dBm (the laws of the `make sweeps` run that `doc/sweeps/README.rst` names), read through the detector's 28.6 mV/dB with a comparator offset of +0.5 or -0.5 mV. Of these 24 cases, 20 land within one code of the law's best code. The other four are at +6 dBm, where the law is so flat (0.004 to 0.007 dB/code^2) that neighbouring codes read within 0.5 mV of each other. In those cases the search stops two codes off, at a cost of 0.01 to 0.02 dB of 6f0. The bench lists them apart as `model_case_misses` and does not count them as failures. The stock OpenROAD flow takes the search logic from `rtl/search.sv` through synthesis (`read_slang`), floorplan, placement, clock tree and routing at the slow and fast corners with a 5% derate: no routing violation, 6.39 ns of setup slack and 0.18 ns of hold slack (`flow` bench, same run).

At typical the chain meets the specification's 6f0 row (-1.9 dBm against -4 dBm), the return loss and the DC power. The search settles within one code of the model's optimum at every corner. The model's 6f0 stays within 0.35 dB of the transistors: it is fitted from core runs at 2 ps steps, which read 6f0 about 0.25 dB under the chain, whose measured windows now run at 0.9 ps (design notes, Chain bench). Against the previous clean-clone run (commit 6234c56), whose chain ran at 2 ps throughout, 6f0 reads 0.2 to 0.3 dB higher at every corner on the same circuits, mismatch sample 7 now meets the imbalance row, and the spurs read -68 dBc instead of -61 to -67. Everything else in bold is open. The spread of 6f0 over the corners is still 16 dB. A fixed-code split of the slow_hot loss puts about 2 dB on the pair's current, 2.9 dB on the quad's conversion, 1.1 dB on the interstage and 2.4 dB on the output stage, and the HBT corner alone accounts for 3.7 dB of it (see the design notes). 4f0 limits the rejection at every corner but fast_cold. The largest mean current a pair unit can carry stays at 1.7 to 2.6 mA with the LO on or off, against 3.5 mA. At -6 dBm the extracted core shows a second maximum. The stretch rows stand at -1.9 dBm against 0 dBm and 18.1 dBc against 30 dBc at tt (both missed).

The bias DAC's steps stay within 1.05 of each other, the bias settles to 0.04 to 0.09 code 10 ns after an 8-code jump, the comparator's offset stays at 0.05 to 1.40 mV over its 8 mismatch samples against 1.5 mV, the balun's imbalance tracks its parameters within 0.03 dB and 0.2 degree on the real pair, and the detector's and comparator's window rows hold at every corner. `doc/crossings.rst` records the blocks' shortest benches at the crossing corners (run on commit 9d165ce).

## Simulation cost

The whole clean-clone run above took 236.5 CPU minutes of user time and 2.6 of system time (`/usr/bin/time` around `make test`) and 38 minutes of wall time on 8 cores, against the budget of 180 CPU minutes, so it is 59 minutes over. On a 2-core machine it would need about 120 minutes, at CI's limit. The model bench printed the CPU time of its own chain runs: 6.2 minutes at tt, 7.1 at slow_cold, 5.5 at slow_hot and 8.5 at fast_cold, against 4. The table gives each bench's run time, from its deck being written to its last log line (`python3 -m borsix.cost`). The runs shared 8 cores, so these times are somewhat above the CPU time.

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| chain | 24 | 545 | 7960 |
| model (DAC map, RF core, model sweep and a chain run per corner) | 16 | 522 | 2317 |
| core | 6 | 303 | 1432 |
| core, planted DAC fault | 4 | 277 | 927 |
| comparator | 12 | 77 | 746 |
| bias_step | 4 | 92 | 329 |
| balun | 16 | 14 | 198 |
| cascode | 4 | 41 | 142 |
| peak | 4 | 10 | 35 |
| dac (and its planted fault) | 8 | 4 | 18 |
| pair_cell, quad_cell, cascode_cell (drawn cells' own benches) | 12 | 15 | 78 |

The logic bench (Icarus), the flow (about 3 CPU minutes on 2 threads), the model's compilation and the cells' DRC, LVS and extraction are not in the table. Against the clean-clone run of commit 6234c56 (257 CPU minutes) two things changed. The core's code sweep holds each code for 3 ns instead of 4, a quarter less simulated time, with its figures within 0.05 dB and one code on slow_hot's flat top. The chain now holds its step near 0.9 ps over the two windows it measures and lets it grow to 4 ps over the search between them, which brings its 6f0 within 0.05 dB of the fine runs instead of 0.25 dB under them at about the same cost. A larger search step saves about a quarter of a chain run, but it stopped the 26 GHz run at slow_hot at a clock edge (design notes, Chain bench).

The chain costs two thirds of the run: 24 runs of its own and one in each of the four model runs, of which 20 and the four run the LO through the whole search. The rows ask for all of them (four corners, two band points at each, eight mismatch samples, and the model bench's own search), and the search takes 100 ns at the specification's 100 MHz. Each of those runs evaluates about 73 PSP MOS devices (comparator 30, kit cells 22, DAC 11, pair sources 8, detector 2) and about 55 self-heated npn13G2 units of the extracted core at every Newton iteration, about 200,000 iterations at tt, and a profile puts 45% of the time in the PSP model. At 2 ps steps the cold corners took 4.1 (slow_cold) and 4.8 (fast_cold) Newton iterations a step against 3.4 at tt, at the same cost an iteration, and fast_cold's chain costs about 40% more than tt's. The LO-off runs take about half a minute each. A run's CPU time also grows with the load: the first 19 ns of the tt chain took 57 CPU seconds alone (under `perf`) and 74 beside six other runs. This stands in `signoff/pending` as `ci_cpu_budget` with its attempts.

## Drawn core

`layout/core.py` draws the three leaf cells from the kit's fixed npn13G2 cell and its rppd, rsil, cap_cmim and nmos PCells. Each cell has its own configuration of kind analog, with its locked corners, one row on a short bench of its own and a planted strap fault that its LVS must catch. All three end SIGNOFF PASS in the run above.

| cell | area (um^2) | DRC | LVS | wiring, extracted | own row, worst corner |
|---|---|---|---|---|---|
| `thg_pair` | 5641 | no violation | 16 devices, 9 ports match | 135.5 fF | 3f0 of 1.89 mA at slow_cold, at least 1.72 mA |
| `quad` | 5415 | no violation | 15 devices, 8 ports match | 80.2 fF | 6f0 of 1.41 mA at slow_cold, at least 1.22 mA |
| `cascode_out` | 9089 | no violation | 55 devices, 6 ports match | 224.5 fF | gain of 7.13 dB at slow_hot, at least 6.1 dB |

The pair's eight signal and catch units stand in one row (side p ABBA, the clamp diodes at the middle, side n its mirror image, a dummy at each end), with the collector tracks crossing at the middle so that cp and cn see the same wiring. The quad's units are a cross-coupled common centroid (ABBA on `ep`, BAAB on `en`). The output stage's transconductor and cascode rows are each their own mirror image about the differential axis, with each unit on its own eighth of the degeneration strip. The 24 GHz nets are kept short and apart: the quad's outputs run on Metal5, 0.5 um wide and 3.5 um apart, with one riser each at opposite ends (6.6 fF a side against 12.5 fF on Metal3), and the far base track of each output-stage row runs on Metal5, so b7 and b8 see 0.76 fF between them instead of 1.95 fF. The interstage is centred on this extracted load, so the `extraction` bench, which runs the core at code 15 once with the drawn cells' schematics and once extracted, finds the extracted core above its schematic at every corner (the schematic run is the one off tune).

![pair layout](doc/layout_thg_pair.png)
![quad layout](doc/layout_quad.png)
![output stage layout](doc/layout_cascode_out.png)

## Behavioural model

`model/borsix.va` is a Verilog-A model of the whole block, compiled by OpenVAF. It normalises the LO at its 50 ohm port to its own amplitude, so that the Chebyshev polynomial of order n gives the nth harmonic, and scales each harmonic at the 100 ohm load by a fitted law of bias code, input power and balun imbalance. The code reaches the laws through the DAC's map to vbias - vref. 6f0 follows cos squared of the bias offset from its optimum, because it is the square of the pair's third harmonic, and its height, optimum and first null move with input power. The other harmonics are quadratics in dB of offset and input power, and the odd ones grow with the imbalance.

The `model` bench fits the model at each corner: the DAC's map at dc, the top level's RF core with the loop taken out at 13 code and power settings, and the same core with 0.5 dB and 1.1 degree of imbalance. It then sweeps all 32 codes through the compiled model and runs the chain's search once, for the distance of the settled code from the model's optimum and the model's 6f0 error at that code. `make sweeps` fits the model the same way at the four locked corners, without the chain run, and sweeps the compiled model over the codes, input power and balun imbalance into `doc/sweeps/`, whose page gives the figures and the run that made them. The core bench fits the model's 6f0 law to its own 32-code sweep and prints the law's optimum code, height and curvature per code; the row `core_curvature` holds that curvature between what the comparator can resolve and what keeps the law's first nulls outside the code range. The planted circuit fault `tests/faults/dac_reference_short.patch` draws the DAC's reference resistor 20 um long instead of 60 um, which multiplies every code step by about 2.4. In the run above it lifted the curvature past that row at tt (0.146), fast_cold (0.140) and slow_cold (0.085), though not at slow_hot (0.060), and the row caught it.

## Before a release

A release waits for every item in `signoff/pending`. In order of weight:

- 6f0 at the slow corners and at 26 GHz, and with it the rejection. The output spreads about 16 dB over the corners, and most of the loss at slow_hot sits in the pair's current, the quad's conversion and the output stage (design notes, Output stage, balun and detector).
- 4f0 and 8f0 at the cascode input, which set the rejection at three corners, and 2f0 there at slow_hot.
- The output stage's band loss and its compression and peak Vce at fast_cold.
- The pair's forward Vbc at slow_cold, and the detector level outside its window at the slow corners and at fast_cold.
- Two maxima and the quarter-period error at -6 dBm input.
- A code step that holds over the corners, so that the search keeps its margin at slow_hot (design notes, Bias loop).
- The CI cost (236.5 CPU minutes against 180), and the 2 ps step of the core and model benches (0.25 dB of 6f0 against 0.1 dB).
- The layout of the bias DAC, the detector, the comparator and the logic, the 2x2 channel floorplan and an electromagnetic model of the balun.

## Commands

| command | what it does |
|---|---|
| `make chain` | the main job: one run of the whole chain at typical (4 GHz, 0 dBm, balanced, no mismatch), search included, printing its figures and each row met or missed; it fails only when the run gives no figures |
| `make test` | pytest on the measurement and model code, then `signoff run` on `signoff/quad.toml`, `signoff/thg_pair.toml`, `signoff/cascode_out.toml` and `signoff/borsix.toml` |
| `make layout` | draws the core's leaf cells into `build/layout/CELL.gds` |
| `make model` | compiles the behavioural model into `build/model/borsix.osdi` |
| `make crossings` | each block's shortest bench once at the crossing corners, outside sign-off (`doc/crossings.rst`) |
| `make sweeps` | the model fitted at each locked corner and swept through its compiled form over code, input power and imbalance, into `doc/sweeps/`, outside sign-off; about 8 CPU minutes |
| `make cases` | the tests' synthetic records and the logic bench's cases from the fitted laws |
| `make flow` | the search logic through the stock OpenROAD flow (synthesis to routing, slow and fast corners) into `build/flow`, outside sign-off |

Both main commands install what they need first (`make setup`: Python packages from `requirements.txt`, and a check that ngspice, Icarus, OpenVAF and `signoff` are on the path), build the search logic for ngspice's `d_cosim` (`make rtl`) and draw the cells (`make layout`), and `make test` compiles the model (`make model`). `.ci/run` installs the packages, builds from source, runs `make test`, and prints its CPU time and each bench's simulation time.

The project needs `signoff`, the sign-off tool installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every item that fails is listed with its reason in `signoff/pending`, which CI prints, so the verdict today is SIGNOFF OPEN.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file (`thg_pair`, `quad`, `cascode_out`, `bias_dac`, `peak_det`, `samp_comp`) and the top level `borsix.spice` |
| `circuits/passives/` | lumped models of the balun, the quad's quadrature network, the interstage and the output tank |
| `layout/` | `core.py`, the KLayout script that draws the core's leaf cells, and `picture.py` for the documents' pictures |
| `rtl/` | `search.sv`, the bias search |
| `flow/` | `run.sh`, which runs the stock OpenROAD flow on the search logic, with its configuration, constraints and Tcl hooks |
| `model/` | `borsix.va`, the behavioural model |
| `benches/` | ngspice decks: the chain, the core's code sweep and one short bench for each block; `crossings.py` |
| `borsix/` | `measure.py`, the spectral measurement behind the chain and core benches, `law.py`, the model's laws and their fits, `model.py`, the model bench, `cost.py`, the simulation time of each bench, and `datasheet.py`, the datasheet's tables and plots from a sign-off run |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest on the measurement, model and datasheet code, with synthetic records in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots, design review table, design notes, crossing runs, the model sweeps (`doc/sweeps/`) and the layout pictures |

## Design documents

`doc/design_review.rst` holds the reviews of the plan and of the first cut: each fault, its fix, and the bench and sign-off row that cover it. `doc/design_notes.rst` keeps every design failure met on the way, with its cause and fix. `doc/crossings.rst` records the crossing-corner runs. `doc/datasheet.rst` presents the block to an integrator: pins, operating conditions, the power-up search, every specification row at each corner and the plots, with its tables and plots written by `python3 -m borsix.datasheet` from a sign-off run.
