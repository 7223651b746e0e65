# Borsix

Borsix is a hard IP block for IHP SG13G2 that multiplies a 4 GHz, 0 dBm LO by six and delivers 24 GHz into a 100 ohm differential load. One sits in each transmit channel of a four-channel 24 GHz radar transmitter that distributes its LO at 4 GHz. A single bootstrapped Gilbert cell does the whole multiplication: the npn13G2 pair clips into a near-square current rich in 3f0, and the quad, steered a quarter period later from the same current, self-mixes 3f0 into 6f0. A 5-bit bias code for the pair is searched at power-up by a peak detector, a sampled comparator and a small SystemVerilog state machine.

```
rf_in 50 ohm -> balun -> thg_pair -> quadrature -> quad -> interstage -> cascode_out -> tank -> rf_out_p/n (100 ohm)
                  ^ ct      ^ vbias                                                            |
                  |         |                                                                  v
                  +-------- bias_dac <- code[4:0] <- search (SV) <- dout <- samp_comp <- vdet <- peak_det
```

This is the first cut: every block is schematic (hand-written SPICE on the PDK's devices), and the whole chain is shown working at typical with its own search in the loop. Of the drawn core, the switching quad and the output stage are drawn so far (see Drawn core below).

## Results

Every figure below is from the schematic (no block is drawn yet), simulated by the chain bench (`benches/chain.sp`) and the block benches under `signoff run signoff/borsix.toml` in a clean-clone `.ci/run` on 2026-12-20. The chain runs the whole circuit with its search: every analog block as transistors, the search logic in Icarus through `d_cosim`, kit standard cells between them.

| row | limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 6f0 output after the search (dBm) | at least -4 | +4.2 | -2.1 | **-10.9** | +12.1 |
| 6f0 at 22 / 26 GHz after a fresh search (dBm) | at least -7 | -1.8 / -3.3 | -0.4 / **-10.4** | **-9.5 / -18.2** | +7.3 / +11.3 |
| worst harmonic f0 to 8f0 after the search (dBc) | at least 20 | 29.9 | 28.3 | 20.5 | 27.1 |
| worst harmonic before the search, code 16 (dBc) | reported | 26.3 | 25.5 | 17.2 | 23.4 |
| worst harmonic, 0.5 dB / 1.1 degree imbalance and mismatch, 8 samples (dBc) | at least 17 | **14.4** to 29.4 | | | |
| input return loss at 4 GHz (dB) | at least 10 | 39.6 | | | |
| DC power, both supplies (mW) | at most 95 | 91.2 | | | |
| settled code | | 31 | 31 | 31 | 31 |

The search logic meets its own rows in Icarus (`benches/logic_tb.sv`, zero delay): it lands within one code of every optimum from 0 to 31 in half-code steps, on a sharp peak and on a flat top, raises `done` within 12 cycles and has no unknown output from reset on.

Bold figures miss their limit and stand in `signoff/pending`, with the design review's own rows that are still open (comparator offset under mismatch, 4f0 and 8f0 at the cascode input at the slow corners, the quad's quarter-period error at fast_cold, bias settling away from typical, and the pair's base-collector forward bias). The stretch rows stand at +4.2 dBm against 0 dBm (met) and 29.9 dBc against 30 dBc (missed) at tt.

The search ends at the top code at every corner, because the pair's 6f0 keeps rising to about 1.3 V of bias while the DAC tops out near 1.0 V, kept there to hold the pair's current density. The design notes explain this and the other open points.

One chain run at tt took 12 CPU minutes (`make chain`, with CI running beside it), against a budget of 4, and a fast_cold run about 50, because its Newton iterations per step nearly double. Most of it is about 130 PSP MOS devices evaluated at every step of a 140 ns run held to 2 ps steps by the 24 GHz output. The whole `.ci/run` took 69 minutes on 8 cores (378 CPU minutes), against an aim of 30. The three fast_cold chain runs set that wall time. The chain bench's time limit is 75 minutes for the same reason.

## Drawn core

The switching quad is drawn by `layout/core.py` from the kit's fixed npn13G2 cell and its rppd and cmim PCells. Q3 to Q6 are two Nx=1 units each, in two rows (ABBA on `ep`, BAAB on `en`), so that every base and every collector has its centroid at the middle of the array. The two C_b capacitors and the base feed resistors sit on either side, and the bias divider and its decoupling capacitor below. Its own configuration, `signoff/quad.toml`, passes (`signoff run signoff/quad.toml`, SIGNOFF PASS), and `signoff/borsix.toml` simulates its extracted netlist.

| figure | value |
|---|---|
| area (bounding box) | 5415 um^2 |
| DRC (kit deck) | no violation |
| LVS | 15 devices and 8 ports match |
| wiring capacitance, extracted | 84.6 fF |
| 6f0 of the quad alone (`benches/quad_cell.sp`), worst corner | 1.41 mA at slow_cold, against at least 1.22 mA |

![quad layout](doc/layout_quad.png)

On the extracted quad the core bench at tt gives 6f0 at the cascode input 3.7 dB under the schematic's, because the C_b bottom plates and the base wiring load the quadrature network's secondaries (see the design notes).

The third-harmonic pair is drawn by the same script. Its eight signal and catch units stand in one row, side p's as ABBA and side n's as its mirror image, with the clamp diodes at the middle and a dummy at each end. The collector tracks cross at the middle so that cp and cn see the same wiring. Each side's NMOS source (kit nmos PCell, four 50 um fingers) and its rsil strip sit under its own emitter rail, and the centre-tap capacitor and R_B sit between the sources. `signoff/thg_pair.toml` passes (`signoff run signoff/thg_pair.toml`, SIGNOFF PASS), and `signoff/borsix.toml` simulates its extracted netlist.

| figure | value |
|---|---|
| area (bounding box) | 5641 um^2 |
| DRC (kit deck) | no violation |
| LVS | 16 devices and 9 ports match |
| wiring capacitance, extracted | 135.5 fF |
| 3f0 of the pair alone (`benches/pair_cell.sp`), worst corner | 1.89 mA at slow_cold, against at least 1.72 mA |

![pair layout](doc/layout_thg_pair.png)

On the extracted pair and quad the core bench at tt gives about 0.4 dB less 6f0 at the load than with the pair's schematic. Magic extracts every gate finger as a device of its own, so the sources have four long fingers each, and the core bench took 188 CPU seconds against 255 s with 20 fingers a source. The output stage is not drawn yet.

The output stage (`cascode_out`) is drawn by the same script. Q7 and Q8 are eight Nx=1 units a side, each with its own eighth of the emitter degeneration strip, and Q9 and Q10 six units a side. The transconductor rows (ABBABAAB) and cascode rows (ABBAAB) are each their own mirror image about the differential axis with the sides exchanged, and the upper half repeats the lower one with the sides exchanged again. The two cascode rows face each other across the output tracks, so outp and outn stay inside the array and each sees the same wiring. The input capacitors sit on either side, and the mirror reference, the bias divider and the two decoupling capacitors below. `signoff/cascode_out.toml` passes (SIGNOFF PASS), with its planted strap fault caught by LVS.

| figure | value |
|---|---|
| area (bounding box) | 9127 um^2 |
| DRC (kit deck) | no violation |
| LVS | 56 devices and 6 ports match |
| wiring capacitance, extracted | 224.2 fF |
| gain at 24 GHz of the stage alone (`benches/cascode_cell.sp`), worst corner | 6.37 dB at slow_hot, against at least 6.1 dB |

![output stage layout](doc/layout_cascode_out.png)

The drawn stage loads its bases with about 12 fF each to ground where the schematic estimated 3 fF, and the cascode bench's band loss on the extracted stage rises to 3.81 dB at slow_cold and 3.71 dB at slow_hot, against at most 3.5 dB (see the design notes and `signoff/pending`). The pair is not drawn yet.

## Commands

| command | what it does |
|---|---|
| `make chain` | the main job: one run of the whole chain at typical (4 GHz, 0 dBm, balanced, no mismatch), search included, printing its figures and the rows they meet or miss |
| `make test` | pytest on the measurement code, then `signoff run` on `signoff/quad.toml`, `signoff/thg_pair.toml`, `signoff/cascode_out.toml` and `signoff/borsix.toml` |
| `make layout` | draws the core's leaf cells into `build/layout/CELL.gds` (`layout/core.py`, KLayout's Python module) |

Both install what they need first (`make setup`: Python packages from `requirements.txt`, and a check that ngspice, Icarus and `signoff` are on the path) and build the search logic for ngspice's `d_cosim` (`make rtl`). `.ci/run` installs the packages, builds from source and runs `make test`. `make chain` exits non-zero while a row it holds at typical is missed (today the pair's base-collector forward bias, 0.32 V against 0.3 V). `make loop` runs the bias loop alone around a known optimum, outside sign-off.

The project needs `signoff`, the sign-off tool installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every item that fails is listed with its reason in `signoff/pending`, which CI prints, so the verdict we expect today is SIGNOFF OPEN. The last whole clean-clone run (2026-12-20) ended SIGNOFF FAIL on the two balun rows alone, because their deck has no supply and signoff asks such a row to say so. Both rows now give that reason, and they pass at all four corners under `signoff sim`. The whole sign-off has not been run again since that change.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file (`thg_pair`, `quad`, `cascode_out`, `bias_dac`, `peak_det`, `samp_comp`) and the top level `borsix.spice` |
| `circuits/passives/` | lumped models of the balun, the quad's quadrature network, the interstage and the output tank |
| `layout/` | `core.py`, the KLayout script that draws the core's leaf cells, and `picture.py` for the documents' pictures |
| `rtl/` | `search.sv`, the bias search |
| `benches/` | ngspice decks: the chain and one short bench for each block |
| `borsix/` | `measure.py`, the spectral measurement behind the chain bench |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest on the measurement code, with synthetic records in `tests/cases/` |
| `doc/` | design review table and design notes |

## Design documents

`doc/design_review.rst` holds the review of the plan: each fault found before design work, its fix, and the bench and sign-off row that cover it. `doc/design_notes.rst` keeps every design failure met on the way, with its cause and fix.
