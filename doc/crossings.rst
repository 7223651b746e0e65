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

The runs used the circuits, layout script and testbench decks of commit 8bf8a07 ("Detector followers at half their bleed, to hold the DC power at typical"). The three reference runs at sign-off corners of the earlier record were not repeated, because the sign-off run of the same commit covers those corners.

Results
-------

Bold figures miss their row. A row marked "(tt row)" is held at typical by the specification and is shown here only because ``--corner`` runs it at the crossing. The detector and the output stage are driven at the sign-off corner's level that their benches pick by temperature and supply (hot corners take slow_hot's, the passives corners typical's).

Bias DAC (``dac``)
~~~~~~~~~~~~~~~~~~

Run again on commit 6bb68db, with the reference at 59 um (17 CPU seconds on 8 cores); at 60 um, on commit 8bf8a07, the ratios read 1.023, 1.049, 1.024 and 1.056.

==================================  ============  =========  ============  =============  =============
figure                              row           slow_cold  fast_hot_low  passives_fast  passives_slow
==================================  ============  =========  ============  =============  =============
step ratio, largest over smallest   at most 1.5   1.024      1.052         1.026          1.059
==================================  ============  =========  ============  =============  =============

Peak detector (``peak``)
~~~~~~~~~~~~~~~~~~~~~~~~

These runs used the circuits of commit 5345594, with the bleed at 9:1 and the bench loading vdet with the comparator's input filter and both holds (38 CPU seconds, 8 cores). The comparator's runs below used the circuits of commit 3686952, after the comparator began to read differences and the detector took the followers' whole swing. The window rows are the new ones.

==============================  ==============  ==============  ==============  ==============  ==============
figure                          row             slow_cold       fast_hot_low    passives_fast   passives_slow 
==============================  ==============  ==============  ==============  ==============  ==============
corner's own 6f0 level (dBm)                    +5.9            +0.2            +9.6            +9.6          
vdet at that level (V)          0.2 to 0.85     0.428           0.309           0.537           0.597         
slope at that level (mV/dB)     at least 10     27.8            12.6            39.8            45.9          
slope at -6.4 dBm (mV/dB)                                       4.43                                          
largest follower Vce (V)        at most 1.3     1.094           1.214           1.240           1.256         
follower forward Vbc (V)        at most 0.3     0.09            -0.32           0.02            0.03          
follower reverse Vbe (V)        at most 1.0     -0.36           -0.51           -0.08           0.04          
decay time constant (ns)        at most 0.5     0.097           0.046           0.130           0.143         
==============================  ==============  ==============  ==============  ==============  ==============

Comparator (``comparator``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset is read in the search's own timing, after a step whose readings differ by 10 mV.

===============================  ==============  ==============  ==============  ==============  ==============
figure                           row             slow_cold       fast_hot_low    passives_fast   passives_slow 
===============================  ==============  ==============  ==============  ==============  ==============
decision time for 0.5 mV (ns)    at most 2       1.01            0.95            1.07            0.77          
wrong 0.5 mV decisions           0               0               0               0               0             
offset with no mismatch (mV)                     -0.107          -0.186          -0.205          -0.127        
===============================  ==============  ==============  ==============  ==============  ==============

Output stage (``cascode`` and ``cascode_cell``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``cascode`` figures come from commit 6bb68db, with the comparator's own input network on vdet and the bleed at 8:1. Between the clean-clone runs of commits 3981e55 (8:1) and 5345594 (9:1) the bleed moved the output stage's sign-off figures by under 0.001 dB and 1 mV. ``cascode_cell`` comes from commit 8bf8a07.

========================================  ==============  ==============  ==============  ==============  ==============
figure                                    row             slow_cold       fast_hot_low    passives_fast   passives_slow 
========================================  ==============  ==============  ==============  ==============  ==============
drive level at the cascode input (dBV)                    -5.2            -10.7           -2.0            -2.0          
band loss at 22 and 26 GHz (dB)           at most 3.5     **6.00**        **8.50**        **7.02**        **5.99**      
gain compression at that drive (dB)       at most 0.5     **2.31**        **0.61**        **3.60**        **3.39**      
largest instantaneous Vce (V)             at most 2.0     1.85            1.69            **2.00**        **2.14**      
smallest mean Vce (V)                     at least 0.8    0.91            1.00            1.00            1.02          
largest mean Vce (V)                      at most 1.5     1.40            1.32            1.43            1.38          
output at that drive (dBm)                                +7.8            +5.9            +10.0           +11.7         
========================================  ==============  ==============  ==============  ==============  ==============

Drawn cells (``pair_cell``, ``quad_cell``, ``cascode_cell``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============================  =============  =========  ============  =============  =============
figure                         row            slow_cold  fast_hot_low  passives_fast  passives_slow
=============================  =============  =========  ============  =============  =============
pair 3f0 current (mA)          at least 1.72  1.89       3.48          2.05           3.60
quad 6f0 current (mA)          at least 1.22  1.41       1.83          1.41           1.94
output stage gain at 24 GHz    at least 6.1   8.42       10.18         8.37           10.38
=============================  =============  =========  ============  =============  =============

Balun model (``balun``, bal_db = 0, bal_deg = 0)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

========================  ==============  ==============  ==============  ==============  ==============
figure                    row             slow_cold       fast_hot_low    passives_fast   passives_slow 
========================  ==============  ==============  ==============  ==============  ==============
amplitude error (dB)      at most 0.05    0.014           0.016           0.016           0.014         
phase error (deg)         at most 0.2     0.011           0.004           0.012           0.017         
input return loss (dB)                    16.8            12.1            13.6            14.4          
========================  ==============  ==============  ==============  ==============  ==============

Bias settling (``bias_step``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These were run again on the DAC with its 59 um reference and the bench at 2 ps steps (``python3 benches/crossings.py --benches bias_step`` on commit 6bb68db, 320 CPU seconds on 8 cores). With 5 ps steps and the 60 um reference, on commit 8bf8a07, passives_slow read 0.106 code, slow_cold 0.058, fast_hot_low 0.084 and passives_fast 0.032; the 5 ps step's own error was about the row's limit (design notes, Bias loop).

====================================  ==============  ==============  ==============  ==============  ==============
figure                                row             slow_cold       fast_hot_low    passives_fast   passives_slow 
====================================  ==============  ==============  ==============  ==============  ==============
residual of the pair's 3f0 (codes)    at most 0.1     0.054           0.079           0.053           0.071         
residual of vbias alone (codes)                       0.019           0.022           0.025           0.018         
====================================  ==============  ==============  ==============  ==============  ==============

Core (``core``)
~~~~~~~~~~~~~~~

===========================  ===========  ============  =============  =============  =============  =============  =============
figure                       row          fast_hot_low  fast_hot_low   fast_hot_low   passives_slow  passives_slow  passives_slow
                                          0 dBm         -6 dBm         +6 dBm         0 dBm          -6 dBm         +6 dBm
===========================  ===========  ============  =============  =============  =============  =============  =============
optimum code                 3 to 28      16            15             19             15             15             14
local maxima over the codes  exactly 1    1             1              1              1              **3** (tt)     1
6f0 at the optimum (dBm)                  +9.56         +2.13          +11.00         +11.90         +8.80          +12.51
2f0 against 6f0 (dBc)        at most -8   -15.73        -8.33          -17.76         -23.14         -19.12         -24.58
4f0 against 6f0 (dBc)        at most -21  -36.49        -40.30         -33.64         -39.58         -36.05         -46.24
8f0 against 6f0 (dBc)        at most -21  -31.10        -30.55         -28.01         -26.80         -26.06         -27.94
quarter-period error (deg)   at most 3    **3.40**      **3.56** (tt)  **3.81** (tt)  **3.31**       2.30           **3.30** (tt)
===========================  ===========  ============  =============  =============  =============  =============  =============

The harmonic rows apply at 0 dBm only.

Findings
--------

The DAC, the comparator, the balun, the drawn cells' own rows and the core's harmonics hold at every crossing. With the delay-line steering the core's 2f0, 4f0 and 8f0 now meet their rows at both crossings where it ran, where the integrating steering missed all three. The misses are listed below, each with its row in ``signoff/pending``.

1. The output stage misses its band loss at every crossing (6.0 to 8.5 dB against 3.5 dB), as at the sign-off corners, and compresses by 0.6 to 3.6 dB at the core's level plus 3 dB, with peak Vce at 2.00 and 2.14 V at the passives crossings (``crossing_cascode_band``, ``crossing_cascode_compression``).
2. The quarter-period error is 3.3 to 3.8 degrees at fast_hot_low and passives_slow, where cap_cmim is at its fast or slow end against the opposite HBT corner (``crossing_quad_quarter``).
3. At -6 dBm passives_slow shows three maxima over the codes, as tt shows two (``crossing_core_input_power``).

Bias settling at passives_slow, 0.106 code against 0.1 on commit 8bf8a07, reads 0.071 code on the bench at 2 ps steps (commit 6bb68db), and is no longer a finding.
The detector's old finding at fast_hot_low (0.135 V against 0.15 V) is gone with the new detector, which reads 0.316 V there at the same +0.2 dBm.

CPU time
--------

On commit 6bb68db the dac, cascode and bias_step runs took 17, 87 and 320 CPU seconds on 8 cores, and the peak runs on commit 5345594 38 CPU seconds, while other simulations shared the machine. The peak and comparator runs of commit 3686952 took 320 CPU seconds on 8 cores (``python3 benches/crossings.py --benches peak,comparator``), while a sign-off run shared the machine. The whole ``make crossings`` on commit 8bf8a07 took 1252 CPU seconds (21 CPU minutes) and 11 minutes of wall time on 8 cores, while a sign-off run and two chain runs shared the machine. Of this, the 36 short runs took 463 CPU seconds, and the two ``core`` runs (three sweeps each) 789.
