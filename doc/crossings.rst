Crossing corners
================

The sign-off corners move process, supply and temperature together, with slow devices at low supply and fast devices at high supply. The specification's ranges also allow combinations that none of them covers, and before the corners count as closed we run each block's shortest testbench once at those crossings. The runs are outside CI and gate nothing. A block that stops working or misses a row at a crossing is a finding, and each finding stands in ``signoff/pending`` under a key that begins with ``crossing_``.

Corners
-------

Every crossing keeps the PDK's corner libraries apart for MOS, resistors, capacitors and HBTs. The MOS process setting also selects the diode corner.

=============  =======  =========  =====  ======  ======  =====  ===========================================
corner         MOS      res, cap   HBT    vdd     vddl    temp   what it crosses
=============  =======  =========  =====  ======  ======  =====  ===========================================
slow_cold      ss       wcs        wcs    2.375   1.14    -40    slow and cold (the sign-off corner as it is)
fast_hot_low   ff       bcs        bcs    2.375   1.14    85     fast and hot devices at the low supplies
passives_fast  ss       bcs        wcs    2.5     1.2     27     fast passives with slow transistors
passives_slow  ff       wcs        bcs    2.5     1.2     27     slow passives with fast transistors
=============  =======  =========  =====  ======  ======  =====  ===========================================

The passives corners are held at nominal supply and 27 C so that they show the passives against the transistors and nothing else.

Running them
------------

``make crossings`` draws the cells (``make layout``), writes ``build/crossings/crossings.toml`` and runs every bench below at every corner above. The configuration is written by ``benches/crossings.py`` from ``signoff/borsix.toml``, which brings the locked limits, every project row and the ``[[cell]]`` layout keys, so the drawn cells (``thg_pair``, ``quad``, ``cascode_out``) are simulated from their extracted netlists exactly as in sign-off. The script adds the three cells' own benches and rows from ``signoff/CELL.toml`` and the three new corners. It stays out of ``signoff/`` because CI runs every configuration there.

Each run is one call of the form below, with at most two at once and one ngspice thread each. The log of each lands in ``build/crossings/logs/CORNER.BENCH.txt``, and the CPU time of each in ``build/crossings/summary.txt``.

::

   signoff sim build/crossings/crossings.toml BENCH --corner CORNER -j 1 --out build/crossings/runs/CORNER/BENCH

============  ============  =====================================
block         bench         added arguments
============  ============  =====================================
bias_dac      dac
peak_det      peak
samp_comp     comparator    ``--samples 0``
cascode_out   cascode
cascode_out   cascode_cell
thg_pair      pair_cell
quad          quad_cell
balun model   balun         ``--at bal_db=0 --at bal_deg=0``
pair bias     bias_step
core          core          only at fast_hot_low and passives_slow
============  ============  =====================================

Note that ``--corner`` replaces every row's own corner list, so rows that the specification holds at typical are run at the crossing too. For ``core`` this includes the -6 and +6 dBm rows, so each of its runs is three 32-code sweeps.

The runs used the circuits, layout script and testbench decks of commit 9d165ce ("Interstage loaded by the cascode alone; pair current read across the quadrature windings; simulation time per bench"). The comparator run is the present ``circuits/samp_comp.spice``, two held readings into a PMOS-input StrongARM with no preamplifier. A new design with a preamplifier is replacing it, and its figures below will not carry over.

For context we also ran three reference points at sign-off corners by hand, with the same configuration:

::

   signoff sim build/crossings/crossings.toml cascode --corner tt -j 1 --out build/crossings/reference/tt/cascode
   signoff sim build/crossings/crossings.toml cascode --corner fast_cold -j 1 --out build/crossings/reference/fast_cold/cascode
   signoff sim build/crossings/crossings.toml core --corner tt --at pin=0 -j 1 --out build/crossings/reference/tt/core

Results
-------

Bold figures miss their row. A row marked "(tt row)" is held at typical by the specification and is shown here only because ``--corner`` runs it at the crossing.

Bias DAC (``dac``)
~~~~~~~~~~~~~~~~~~

==================================  ============  =========  ============  =============  =============
figure                              row           slow_cold  fast_hot_low  passives_fast  passives_slow
==================================  ============  =========  ============  =============  =============
step ratio, largest over smallest   at most 1.5   1.023      1.049         1.024          1.056
smallest step (mV)                                4.97       5.77          5.06           6.27
largest step (mV)                                 5.08       6.06          5.19           6.62
vbias at code 0 (V)                               1.118      1.008         1.103          1.060
vbias at code 31 (V)                              1.273      1.189         1.262          1.258
vref (V)                                          1.178      1.084         1.161          1.148
vlim (V)                                          0.526      0.464         0.556          0.448
pair current at code 0 (mA)                       6.73       8.19          8.41           7.73
==================================  ============  =========  ============  =============  =============

Peak detector (``peak``)
~~~~~~~~~~~~~~~~~~~~~~~~

=========================  =============  =========  ============  =============  =============
figure                     row            slow_cold  fast_hot_low  passives_fast  passives_slow
=========================  =============  =========  ============  =============  =============
vdet at -4 dBm output (V)  at least 0.15  0.178      0.170         0.175          0.190
vdet at +3 dBm output (V)  at most 0.35   0.307      0.294         0.293          0.321
largest follower Vce (V)   at most 1.3    1.203      1.136         1.242          1.168
decay time constant (ns)   at most 0.5    0.153      0.091         0.093          0.125
=========================  =============  =========  ============  =============  =============

Comparator (``comparator``, present design)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

======================================  ============  =========  ============  =============  =============
figure                                  row           slow_cold  fast_hot_low  passives_fast  passives_slow
======================================  ============  =========  ============  =============  =============
decision time for 0.5 mV (ns)           at most 2     1.22       0.92          1.11           0.79
wrong 0.5 mV decisions                  0             0          0             0              0
offset with no mismatch (mV)                          0.015      0.005         0.034          0.005
======================================  ============  =========  ============  =============  =============

The offset row itself is a mismatch figure at typical, and ``--samples 0`` leaves it out here.

Output stage (``cascode`` and ``cascode_cell``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==========================================  ============  =========  ============  =============  =============
figure                                      row           slow_cold  fast_hot_low  passives_fast  passives_slow
==========================================  ============  =========  ============  =============  =============
band loss at 22 and 26 GHz (dB)             at most 3.5   **4.99**   **4.94**      **4.43**       **5.43**
response at 22 GHz against 24 GHz (dB)                    +5.34      -1.62         +0.59          +4.80
response at 26 GHz against 24 GHz (dB)                    -4.99      -4.94         -4.43          -5.43
gain compression at nominal drive (dB)      at most 0.5   0.36       **0.71**      0.42           0.48
largest instantaneous Vce, Q7 to Q10 (V)    at most 2.0   1.63       1.74          1.71           1.73
smallest mean Vce, Q7 to Q10 (V)            at least 0.8  0.92       1.00          1.02           1.06
largest mean Vce, Q7 to Q10 (V)             at most 1.5   1.40       1.32          1.42           1.38
output at nominal drive (dBm)                             1.46       6.73          3.49           4.78
current per side (mA)                                     8.39       11.12         10.24          10.38
cell gain at 24 GHz, ``cascode_cell`` (dB)  at least 6.1  8.38       10.14         8.33           10.34
==========================================  ============  =========  ============  =============  =============

The reference runs give a band loss of 4.97 dB at tt (+3.08 dB at 22 GHz, -4.97 dB at 26 GHz) and 5.33 dB at fast_cold. At fast_cold the stage also misses compression (0.98 dB) and peak Vce (2.05 V against 2.0 V).

Third-harmonic pair (``pair_cell``) and quad (``quad_cell``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

====================================  =============  =========  ============  =============  =============
figure                                row            slow_cold  fast_hot_low  passives_fast  passives_slow
====================================  =============  =========  ============  =============  =============
pair 3f0 current (mA)                 at least 1.72  1.89       3.48          2.05           3.60
pair dc current (mA)                                 5.70       10.64         6.21           10.77
pair base drive, peak (V)                            0.454      0.409         0.436          0.427
quad 6f0 current (mA)                 at least 1.22  1.41       1.83          1.41           1.93
quad largest base-collector bias (V)                 0.175      0.164         0.104          0.178
====================================  =============  =========  ============  =============  =============

Balun model (``balun``, bal_db = 0, bal_deg = 0)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==============================  ============  =========  ============  =============  =============
figure                          row           slow_cold  fast_hot_low  passives_fast  passives_slow
==============================  ============  =========  ============  =============  =============
amplitude error (dB)            at most 0.05  0.014      0.016         0.016          0.014
phase error (deg)               at most 0.2   0.011      0.004         0.012          0.017
input return loss (dB)                        16.8       12.1          13.6           14.4
drive at the pair's bases (V)                 0.505      0.447         0.475          0.475
==============================  ============  =========  ============  =============  =============

Bias settling (``bias_step``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

==================================  ============  =========  ============  =============  =============
figure                              row           slow_cold  fast_hot_low  passives_fast  passives_slow
==================================  ============  =========  ============  =============  =============
residual of the pair's 3f0 (codes)  at most 0.1   0.058      0.084         0.032          **0.106**
residual of vbias alone (codes)                   0.019      0.022         0.025          0.018
==================================  ============  =========  ============  =============  =============

Core (``core``)
~~~~~~~~~~~~~~~

===========================  ===========  ============  =============  =============  =============  =============  =============
figure                       row          fast_hot_low  fast_hot_low   fast_hot_low   passives_slow  passives_slow  passives_slow
                                          0 dBm         -6 dBm         +6 dBm         0 dBm          -6 dBm         +6 dBm
===========================  ===========  ============  =============  =============  =============  =============  =============
optimum code                 3 to 28      15            14             15             15             15             15
local maxima over the codes  exactly 1    1             **3** (tt)     1              1              **3** (tt)     1
6f0 at the optimum (dBm)                  -0.11         -12.69         +4.36          -0.73          -7.48          +2.14
2f0 against 6f0 (dBc)        at most -8   **-2.49**     +8.99          -6.95          **-6.00**      -0.02          -8.97
4f0 against 6f0 (dBc)        at most -21  **-10.43**    -4.20          -13.20         **-8.08**      -4.53          -9.65
8f0 against 6f0 (dBc)        at most -21  **-15.48**    -24.74         -13.88         **-13.20**     -19.02         -12.29
quarter-period error (deg)   at most 3    0.54          **4.10** (tt)  **3.32** (tt)  0.87           **3.37** (tt)  **3.50** (tt)
===========================  ===========  ============  =============  =============  =============  =============  =============

The harmonic rows apply at 0 dBm only. At -6 dBm the two extra maxima are the ends of the range (codes 0 and 31), and the main peak stands 5.4 dB (fast_hot_low) and 7.6 dB (passives_slow) above the higher of them. The reference run at tt and 0 dBm gives optimum code 15, one maximum, 2f0 at -6.14 dBc, 4f0 at -9.92 dBc, 8f0 at -14.34 dBc and a quarter-period error of 0.32 degrees.

Findings
--------

Most blocks hold every row at every crossing. The DAC's steps stay within 6% of each other, the detector's window and the comparator's decisions hold at both passives corners and at fast_hot_low, and the three drawn cells keep at least 0.8 dB over their rows. The pair's 3f0 and the quad's 6f0 follow the transistors far more than the passives, so passives_fast comes out close to slow_cold and passives_slow close to fast_hot_low.

The misses are listed below, each with its row in ``signoff/pending``.

1. The output stage misses its band loss at every crossing, worst at passives_slow with 5.43 dB against 3.5 dB. The response peaks below 24 GHz, so 26 GHz falls furthest. It misses at tt as well (4.97 dB), so this is not peculiar to the crossings. The figures in the row ``borsix:spec:cascode_band`` (3.81 dB at slow_cold, 3.31 dB at tt) no longer match the present circuit (``crossing_cascode_band``).
2. The output stage compresses by 0.71 dB at fast_hot_low against 0.5 dB. The reference run at fast_cold misses too, with 0.98 dB (``crossing_cascode_compression``).
3. Bias settling leaves 0.106 code at passives_slow against 0.1 code, while vbias alone settles to 0.018 code. The remainder is in the pair's own 3f0, which points at its self-heating as in ``borsix:spec:bias_settling``. Note that slow_cold now gives 0.058 code, against 0.26 code in that row (``crossing_bias_step_passives_slow``).
4. The core misses its three harmonic rows at both crossings where it ran. 2f0 reaches -2.49 dBc at fast_hot_low, worse than any 2f0 figure in ``signoff/pending``. The tt reference misses all three as well, while the rows ``borsix:spec:core_4f0`` and ``core_8f0`` in ``signoff/pending`` still give them as met at tt (``crossing_core_harmonics``).
5. At -6 dBm both crossings show three maxima over the codes, and the quarter-period error exceeds 3 degrees at -6 and +6 dBm at both crossings (up to 4.10 degrees at fast_hot_low and -6 dBm). The specification holds these rows at typical only, so they are not misses of a row. The extra maxima sit at the end codes, and the search starts at mid-code, next to the main peak (code 14 or 15), so we expect it still to find the main peak. We list them because the input power rows would miss if they were held at these corners (``crossing_core_input_power``).

CPU time
--------

The whole ``make crossings`` took 3012 CPU seconds (50 CPU minutes) and 26.6 minutes of wall time, on a machine shared with other jobs. Of this, the 36 short runs took 1185 CPU seconds, and the two ``core`` runs (three sweeps each) took 881 and 938 CPU seconds. The longest short runs are ``comparator`` (109 to 128 s) and ``bias_step`` (75 to 95 s), and every other takes 40 s or less. The three reference runs took 39, 43 and 308 CPU seconds.
