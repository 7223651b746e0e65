# Borsix

Borsix is a hard IP block for IHP SG13G2 that multiplies a 4 GHz, 0 dBm LO by six and delivers 24 GHz into a 100 ohm differential load. One sits in each transmit channel of a four-channel 24 GHz radar transmitter that distributes its LO at 4 GHz. A single bootstrapped Gilbert cell does the whole multiplication: the npn13G2 pair clips into a near-square current rich in 3f0, and the quad, steered a quarter period later from the same current, self-mixes 3f0 into 6f0. A 5-bit bias code for the pair is searched at power-up by a peak detector, a sampled comparator and a small SystemVerilog state machine.

```
rf_in 50 ohm -> balun -> thg_pair -> quadrature -> quad -> interstage -> cascode_out -> tank -> rf_out_p/n (100 ohm)
                  ^ ct      ^ vbias                                                            |
                  |         |                                                                  v
                  +-------- bias_dac <- code[4:0] <- search (SV) <- dout <- samp_comp <- vdet <- peak_det
```

This is the first cut: every block is schematic (hand-written SPICE on the PDK's devices), no block is drawn yet, and the whole chain is shown working at typical with its own search in the loop.

## Results

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make chain` | the main job: the whole chain at typical, search included, printing its figures |
| `make test` | pytest on the measurement code, then `signoff run signoff/borsix.toml` |

Both install what they need first (`make setup`: Python packages from `requirements.txt`, and a check that ngspice, Icarus and `signoff` are on the path) and build the search logic for ngspice's `d_cosim` (`make rtl`). `.ci/run` installs the packages, builds from source and runs `make test`. `make loop` runs the bias loop alone around a known optimum, outside sign-off.

The project needs `signoff`, the sign-off tool installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today the verdict is SIGNOFF OPEN: every item that fails is listed with its reason in `signoff/pending`, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one block a file (`thg_pair`, `quad`, `cascode_out`, `bias_dac`, `peak_det`, `samp_comp`) and the top level `borsix.spice` |
| `circuits/passives/` | lumped models of the balun, the quad's quadrature network, the interstage and the output tank |
| `rtl/` | `search.sv`, the bias search |
| `benches/` | ngspice decks: the chain and one short bench for each block |
| `borsix/` | `measure.py`, the spectral measurement behind the chain bench |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/` | pytest on the measurement code, with synthetic records in `tests/cases/` |
| `doc/` | design review table and design notes |
