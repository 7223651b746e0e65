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

The figures below come from the clean-clone `.ci/run` of 2026-12-24 on commit 28fa112, with an empty HOME, on a machine with 8 cores, under `signoff run signoff/borsix.toml`. The chain runs the whole circuit with its search: every analog block as transistors, the drawn cells extracted, the search logic in Icarus through `d_cosim` and kit standard cells between them. signoff's own table labels these figures "schematic", because the configuration still holds schematic blocks beside the extracted ones. Model figures come from the `model` bench of the same run. Bold figures miss their limit and stand in `signoff/pending` with their attempts and analysis.

| row | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 6f0 output after the search (dBm) | at least -4 | +9.7 | +6.5 | +1.0 | +13.1 |
| 6f0 at 22 / 26 GHz after a fresh search (dBm) | at least -7 | +4.7 / +6.5 | +3.7 / +0.0 | +0.3 / -6.3 | +7.5 / +13.1 |
| 6f0 at 26 GHz, 8 mismatch samples (dBm) | at least -7 |  |  | -6.7 to -5.9 |  |
| worst harmonic f0 to 8f0 after the search (dBc) | at least 20 | 35.7 | 31.6 | 30.4 | 32.6 |
| worst harmonic before the search, code 16 (dBc) | reported | 35.8 | 31.6 | 30.4 | 32.5 |
| worst harmonic, 0.5 dB / 1.1 degree imbalance and mismatch, 8 samples (dBc) | at least 17 | 26.8 to 36.2 |  |  |  |
| input return loss at 4 GHz (dB) | at least 10 | 14.2 |  |  |  |
| DC power, both supplies (mW) | at most 95 (tt) | 94.8 | 71.0 | 62.3 | 147.7 |
| settled code | 1 to 30 | 15 | 15 | 15 | 18 |
| settled code against the model's optimum (codes) | at most 1 | 0 | **no fit** | 0 (nominal sample) | **no fit** |
| model 6f0 against the transistors at the settled code (dB) | at most 1.5 | 0.05 | **no fit** | 0.32 | **no fit** |
| largest mean current a pair unit can carry, LO on / off (mA) | at most 3.5 | 2.11 / 2.12 | 1.78 / 1.76 | 1.70 / 1.72 | 2.60 / 2.59 |
| detector level at the settled code (V) | 0.2 to 0.85 | 0.588 | 0.463 | 0.319 | 0.839 |
| output outside the n f0 bins (dBc) | at most -40 | -74.4 | -67.0 | -66.9 | -62.8 |
| largest forward Vbc, pair, quad and output stage (V) | at most 0.3 | **0.33** | **0.52** | **0.31** | **0.70** |
| largest instantaneous Vce in the chain (V) | at most 2.0 | 1.96 | 1.79 | 1.57 | **2.50** |

| core and quad benches, no loop | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| optimum code, 0 dBm | 3 to 28 | 15 | 14 | 15 | 16 |
| curvature of the fitted law at its top (dB/code^2) | 0.009 to 0.084 | 0.0130 | 0.00931 | 0.0145 | 0.0121 |
| 2f0 / 4f0 / 8f0 at the cascode input (dBc) | at most -8 / -21 / -21 | -22.1 / -45.3 / -30.3 | -21.9 / -34.5 / -23.9 | -18.1 / -31.4 / -23.5 | -16.8 / -34.4 / -28.9 |
| quarter-period error at the optimum (degrees) | at most 3 | 0.46 | 2.90 | 2.68 | **3.45** |
| steering's peak at the quad's bases, code 15 (V) | 0.15 to 0.3 | 0.191 | 0.170 | 0.158 | 0.243 |

The quad's steering is a copy of the pair's differential current delayed through a ten-section line. At code 15 its phase errors against a quarter-period delay of that current (steering late is positive) and its primary's drop come from the `quad` bench of the same run:

| quad bench, code 15 | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| phase error at f0 / 3f0 / 5f0 (ps) | -2.0 / +0.7 / +0.8 | -0.7 / +1.9 / +2.5 | -0.8 / +2.0 / +2.7 | -3.6 / -0.7 / -0.8 |
| b3/b1 of the steering (a3/a1 of the current) | 0.289 (0.289) | 0.310 (0.291) | 0.316 (0.294) | 0.272 (0.285) |
| primary's drop, peak / at the pair's Vbc peak (mV) | 220 / 35 | 209 / 13 | 172 / 5 | 293 / 28 |
| 6f0 at the load (dBm) | +9.3 | +6.9 | +2.0 | +12.6 |

At tt the steering peaks at 0.165 and 0.230 V at -6 and +6 dBm and at 0.183 and 0.240 V at the band edges, all inside 0.15 to 0.3 V. The core sweep keeps its optimum at code 14 and 16 at -6 and +6 dBm, with one maximum at +6 dBm and a second at -6 dBm (the sweep's first null falls at code 30 and code 31 rises again). The quarter-period error is 0.95 and 0.53 degrees at -6 and +6 dBm.

The search logic meets its own rows in Icarus (`benches/logic_tb.sv`, zero delay): it lands within one code of every optimum from 0 to 31 in half-code steps, on a sharp peak and on a flat top, raises `done` within 12 cycles and has no unknown output from reset on. Its cases from the fitted model's laws come from the earlier circuits' `make sweeps` run that `doc/sweeps/README.rst` names (listed as `model_sweeps`). The stock OpenROAD flow takes the search logic from `rtl/search.sv` through synthesis (`read_slang`), floorplan, placement, clock tree and routing at the slow and fast corners with a 5% derate: no routing violation, 6.39 ns of setup slack and 0.18 ns of hold slack (`flow` bench, same run).

The chain meets the specification's 6f0, rejection, band, imbalance, return loss and DC power rows at every corner where they apply, on the extracted core, and both stretch rows at tt (+9.7 dBm against 0 dBm, 35.8 dBc against 30 dBc). Against the last clean-clone run of the second cut (commit 1421e1e), 6f0 rose by 11.5 dB at tt and 11.3 dB at slow_hot, and the worst harmonic went from 11 to 19 dBc to 30 to 36 dBc. Two changes made it. The quad is now steered by a delayed copy of its current, which takes 4f0 and 8f0 at the cascode input to -23 to -45 dBc, and the 24 GHz tracks were redrawn and the interstage centred on the extracted load. At tt 22 and 26 GHz read +4.7 and +6.5 dBm, 1.8 dB apart. At code 15 the quad bench reads 22 and 26 GHz 4.2 dB apart, against the plan's 2 dB, because the interstage was tuned for the slow corners' band edge (design notes, The 24 GHz tracks and the interstage).

The search holds under mismatch at slow_hot, the flattest corner for the comparator. Over 8 fixed-seed samples at 26 GHz it settles at codes 11 to 19, never more than 0.21 dB under the same sample's level at code 16, and reads -6.7 to -5.9 dBm against -7 dBm. `make band_mismatch` runs the same samples at 22, 24 and 26 GHz outside sign-off: on commit 28fa112, the commit of this run, they read -0.28 to +0.69, +0.48 to +1.48 and -6.72 to -5.85 dBm, at codes 15 to 19, 13 to 17 and 11 to 19, against -7, -4 and -7 dBm (24 chain runs, 12.9 minutes of wall time and 74.8 CPU minutes of user time on 8 cores). The comparator's holds sit between vdet and switches to ground, so it sees only the difference of two readings, and the detector takes 0.64 of the output swing at its followers' bases. Its slope at each corner's level is 43, 28, 12.5 and 67 mV/dB at tt, slow_cold, slow_hot and fast_cold, and 4.4 mV/dB at slow_hot's 26 GHz level (`peak` bench). Before this change all eight samples at 26 GHz settled at code 1 or 31 and read -13.7 to -7.9 dBm (design notes, Bias loop).

The output spreads 12 dB over the corners, and the output stage, sized for a level 8 to 12 dB lower, compresses. That flattens the 6f0 law that the detector sees, so the search at fast_cold settles at code 18 against an optimum of 16, and a small change of the circuit moves that code by several (code 23, 0.24 dB under its reading at code 16, on the circuits of commit 72c0bce, whose pair differs only in its clamp plates and substrate ties). The model's fit finds no maximum at slow_cold and fast_cold, and fast_cold's output swing takes Vce to 2.50 V. These rows go with a reference for every tail and the output stage's current, and stand in `signoff/pending`. The pair's base-collector junction still forward-biases by 0.52 V at slow_cold.

The bias DAC's steps stay within 1.04 of each other, the bias settles to 0.04 to 0.08 code 10 ns after an 8-code jump, the comparator's offset in the search's own timing stays at 0.11 to 0.34 mV over its 8 mismatch samples at tt against 1.5 mV, the balun's imbalance tracks its parameters within 0.05 dB and 0.2 degree on the real pair, and the comparator's window rows hold at every corner at 0.2 and 0.85 V. The holds' kT/C noise, which no transient run contains, is about 0.14 mV rms on the difference of two readings. `doc/crossings.rst` records the blocks' shortest benches at the crossing corners, run on commit 8bf8a07, with the comparator again on commit 3686952, the DAC, the output stage and the bias bench on commit 6bb68db and the detector on commit 5345594. The bias residual at passives_slow, 0.106 code on the bench's old 5 ps step, reads 0.071 code at 2 ps.

## Simulation cost

The whole clean-clone run above took 165.2 CPU minutes of user time and 1.6 of system time (`/usr/bin/time` around `make test`) and 25.8 minutes of wall time on 8 cores, within the budget of 180 CPU minutes. The model bench printed the CPU time of its own chain runs: 191 seconds at tt and 162 at slow_hot, against 240. Its slow_cold and fast_cold runs stopped at the fit, before their chains. The table gives each bench's run time in the same run, from its deck being written to its last log line (`python3 -m borsix.cost`). The runs shared 8 cores, so these times are above the CPU time.

| bench | runs | longest run (s) | all runs (s) |
|---|---|---|---|
| chain (the 8 mismatch runs at slow_hot's 26 GHz edge included) | 32 | 532 | 6014 |
| model (DAC map, RF core, model sweep and a chain run at tt and slow_hot) | 12 | 191 | 670 |
| core | 6 | 195 | 850 |
| core, planted DAC fault | 4 | 164 | 545 |
| comparator | 12 | 100 | 926 |
| bias_step | 4 | 84 | 310 |
| quad | 8 | 31 | 193 |
| extraction | 8 | 24 | 103 |
| cascode | 4 | 25 | 79 |
| balun | 16 | 6 | 87 |
| peak | 4 | 14 | 37 |
| dac (and its planted fault) | 8 | 3 | 11 |
| pair_cell, quad_cell, cascode_cell (drawn cells' own benches) | 12 | 7 | 37 |

The logic bench (Icarus), the flow (about 3 CPU minutes on 2 threads), the model's compilation and the cells' DRC, LVS and extraction are not in the table. The chain bench takes three fifths of the simulation time: 32 runs, each a search of 100 ns at the specification's 100 MHz, and the model bench runs two more. Its search steps at xtrtol 5, about 3.4 ps at tt, while its measured windows stay near 0.85 ps (design notes, Chain bench). The longest are fast_cold's runs at 24 and 26 GHz, 532 and 498 seconds; in hand runs with `rusage` Newton took 6.4 iterations a time point there against 3.9 at tt (listed as `chain_cpu_fast_cold`). The 22 and 24 GHz runs under mismatch are `make band_mismatch`, outside sign-off. The CPU time moves between runs on this machine: the clean-clone runs of commits 0daada2, 2ebb44a and 5742b05, on the same circuits with every figure the same, took 168.5, 172.6 and 181.8 CPU minutes of user time and 1.7, 1.6 and 1.8 of system time, and those of commits 72c0bce and 17fb95b, on the same circuits but for the pair's clamp plates and substrate ties, 151.7 and 129.1. The run of 5742b05, 183.5 CPU minutes in all on 8 cores, is over the budget of 180, and it is listed as `ci_cpu_budget`; its chain bench took 6651 s against 6014 s in the run above. On a 2-core machine this run would take about 83 minutes, its CPU time halved.

## Drawn core

`layout/core.py` draws the three leaf cells from the kit's fixed npn13G2 cell and its rppd, rsil, cap_cmim and nmos PCells. Each cell has its own configuration of kind analog, with its locked corners, one row on a short bench of its own and a planted strap fault that its LVS must catch. All three end SIGNOFF PASS in the run above. The extracted figures below come from that run, and the schematic ones in brackets from `signoff sim signoff/CELL.toml BENCH --schematic` at the four corners on commit 66401e9, whose cells' schematics and benches are those of the run.

| cell | area (um^2) | DRC | LVS | wiring, extracted | own row at its worst corner, extracted (schematic) |
|---|---|---|---|---|---|
| `thg_pair` | 5641 | no violation | 16 devices, 9 ports match | 135.9 fF | 3f0 of 1.89 mA (1.90) at slow_cold, at least 1.72 mA |
| `quad` | 5415 | no violation | 15 devices, 8 ports match | 80.2 fF | 6f0 of 1.41 mA (1.37) at slow_cold, at least 1.22 mA |
| `cascode_out` | 9089 | no violation | 55 devices, 6 ports match | 224.5 fF | gain of 7.13 dB (7.95) at slow_hot, at least 6.1 dB |

The pair's eight signal and catch units stand in one row (side p ABBA, the clamp diodes at the middle, side n its mirror image, a dummy at each end), with the collector tracks crossing at the middle so that cp and cn see the same wiring. The quad's units are a cross-coupled common centroid (ABBA on `ep`, BAAB on `en`). The output stage's transconductor and cascode rows are each their own mirror image about the differential axis, with each unit on its own eighth of the degeneration strip. The 24 GHz nets are kept short and apart: the quad's outputs run on Metal5, 0.5 um wide and 3.5 um apart, with one riser each at opposite ends (6.6 fF a side against 12.5 fF on Metal3), and the far base track of each output-stage row runs on Metal5, so b7 and b8 see 0.76 fF between them instead of 1.95 fF. The interstage is centred on this extracted load, so the `extraction` bench, which runs the core at code 15 once with the drawn cells' schematics and once extracted, finds the extracted core above its schematic at every corner (the schematic run is the one off tune).

![pair layout](doc/layout_thg_pair.png)
![quad layout](doc/layout_quad.png)
![output stage layout](doc/layout_cascode_out.png)

## Behavioural model

`model/borsix.va` is a Verilog-A model of the whole block, compiled by OpenVAF. It normalises the LO at its 50 ohm port to its own amplitude, so that the Chebyshev polynomial of order n gives the nth harmonic, and scales each harmonic at the 100 ohm load by a fitted law of bias code, input power and balun imbalance. The code reaches the laws through the DAC's map to vbias - vref. 6f0 follows cos squared of the bias offset from its optimum, because it is the square of the pair's third harmonic, and its height, optimum and first null move with input power. The other harmonics are quadratics in dB of offset and input power, and the odd ones grow with the imbalance.

The `model` bench fits the model at each corner: the DAC's map at dc, the top level's RF core with the loop taken out at 13 code and power settings, and the same core with 0.5 dB and 1.1 degree of imbalance. It then sweeps all 32 codes through the compiled model and runs the chain's search once, for the distance of the settled code from the model's optimum and the model's 6f0 error at that code. `make sweeps` fits the model the same way at the four locked corners, without the chain run, and sweeps the compiled model over the codes, input power and balun imbalance into `doc/sweeps/`, whose page gives the figures and the run that made them. The core bench fits the model's 6f0 law to its own 32-code sweep and prints the law's optimum code, height and curvature per code; the row `core_curvature` holds that curvature between what the comparator can resolve and what keeps the law's first nulls outside the code range. The planted circuit fault `tests/faults/dac_reference_short.patch` draws the DAC's reference resistor 20 um long instead of 59 um, which multiplies every code step by about 2.4. In the run above it lifted the curvature past that row at tt (0.130 dB/code^2 against at most 0.084), though not at slow_cold (0.076), slow_hot (0.059) or fast_cold (0.056), and the row caught it.

## Before a release

A release waits for every item in `signoff/pending`. In order of weight:

- A reference for every tail and the output stage's current: the output spreads 12 dB over the corners, the stage compresses at its new level, and with it the search at fast_cold, the model's fit at the cold corners and the peak Vce at fast_cold.
- The pair's forward Vbc at slow_cold (0.52 V against 0.3 V).
- The quarter-period error at fast_cold and the crossings (3.3 to 3.8 degrees against 3), and the second maximum at -6 dBm.
- The output stage's band loss, and the interstage's loaded Q near 9 against the plan's 5.
- The model sweeps and the logic bench's model cases on the present circuits.
- A chain run's time at fast_cold (up to 8.9 minutes against the plan's 4 CPU minutes), the whole run's CPU time (183.5 CPU minutes against 180 in the run of 5742b05), and the 2 ps step of the core and model benches.
- The layout of the bias DAC, the detector, the comparator and the logic, the 2x2 channel floorplan and an electromagnetic model of the balun.

## Commands

| command | what it does |
|---|---|
| `make chain` | the main job: one run of the whole chain at typical (4 GHz, 0 dBm, balanced, no mismatch), search included, printing its figures and each row met or missed; it fails only when the run gives no figures |
| `make test` | pytest on the measurement and model code, then `signoff run` on `signoff/quad.toml`, `signoff/thg_pair.toml`, `signoff/cascode_out.toml` and `signoff/borsix.toml` |
| `make layout` | draws the core's leaf cells into `build/layout/CELL.gds` |
| `make model` | compiles the behavioural model into `build/model/borsix.osdi` |
| `make crossings` | each block's shortest bench once at the crossing corners, outside sign-off (`doc/crossings.rst`) |
| `make band_mismatch` | the search over the same 8 mismatch samples at slow_hot at 22, 24 and 26 GHz, outside sign-off, with its own configuration in `build/band_mismatch`; 24 chain runs, six at once, about 13 minutes of wall time and 75 CPU minutes on 8 cores (run of commit 28fa112) |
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
| `benches/` | ngspice decks: the chain, the core's code sweep and one short bench for each block; `crossings.py` and `band_mismatch.py` for the runs outside sign-off |
| `borsix/` | `measure.py`, the spectral measurement behind the chain and core benches, `law.py`, the model's laws and their fits, `model.py`, the model bench, `cost.py`, the simulation time of each bench, and `datasheet.py`, the datasheet's tables and plots from a sign-off run |
| `signoff/` | sign-off configurations, the locked limits and `pending` |
| `tests/` | pytest on the measurement, model and datasheet code, with synthetic records in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots, design review table, design notes, crossing runs, the model sweeps (`doc/sweeps/`) and the layout pictures |

## Design documents

`doc/design_review.rst` holds the reviews of the plan and of the first cut: each fault, its fix, and the bench and sign-off row that cover it. `doc/design_notes.rst` keeps every design failure met on the way, with its cause and fix. `doc/crossings.rst` records the crossing-corner runs. `doc/datasheet.rst` presents the block to an integrator: pins, operating conditions, the power-up search, every specification row at each corner and the plots, with its tables and plots written by `python3 -m borsix.datasheet` from a sign-off run.
