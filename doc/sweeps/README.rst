Model sweeps
============

This folder, this page included, is written by ``make sweeps`` (``benches/sweeps.py``). The present files come from its run on commit 42bcbb2 on 2026-12-21, which took 7.5 CPU minutes (user and system, simulations included) and 4.3 minutes of wall time with at most two simulations at once.

Method
------

At each corner of the locked limits the model bench runs its block runs through ``signoff sim``, with its chain run left out: the DAC's map at dc, the RF core at 13 code and power settings, and the first setting again with 0.5 dB and 1.1 degrees of imbalance. The fitted model is then compiled (``build/model/borsix.osdi``) and swept in ngspice with one instance per point: all 32 codes at 0 dBm, input power from -6 to +6 dBm in 1 dB steps at the code of the largest 6f0, and amplitude imbalance from 0 to 1 dB against phase imbalance from 0 to 2 degrees at that code. Levels are at the 100 ohm load, and harmonics are in dB against 6f0. The law's optimum and its curvature come from the fitted law itself.

Figures
-------

=========  ============  =========  ===========  =====================  ======  =====================  ====================  =====================
corner     optimum code  6f0 (dBm)  law optimum  curvature (dB/code^2)  maxima  worst at -6 dBm (dBc)  worst at 0 dBm (dBc)  worst at +6 dBm (dBc)
=========  ============  =========  ===========  =====================  ======  =====================  ====================  =====================
tt         14            -2.19      14.47        0.0218                 1       11.1 (4f0)             17.6 (4f0)            21.2 (8f0)
slow_cold  14            -5.24      13.78        0.0118                 1       8.5 (4f0)              12.9 (4f0)            14.6 (4f0)
slow_hot   15            -10.66     15.24        0.0140                 1       4.4 (4f0)              10.4 (4f0)            13.1 (4f0)
fast_cold  15            5.74       15.14        0.0320                 1       10.7 (2f0)             19.0 (8f0)            22.3 (8f0)
=========  ============  =========  ===========  =====================  ======  =====================  ====================  =====================

The compiled model's 6f0 stays within 0.0026 dB of the law at every code.

.. image:: codes.png

.. image:: power.png

.. image:: imbalance.png

Files
-----

======================  =====================================================================
file                    contents
======================  =====================================================================
``summary.csv``         the figures above
``codes.csv``           every harmonic at every code, 0 dBm
``power.csv``           every harmonic against input power at the optimum code
``imbalance.csv``       every harmonic over the imbalance grid at the optimum code
``params_CORNER.json``  the model's fitted parameters at each corner
``codes.png``           6f0 against code
``power.png``           6f0 and the worst harmonic against input power
``imbalance.png``       the strongest odd harmonic below 6f0 against imbalance, at 0 and 1 dB
======================  =====================================================================

The logic bench's cases from the fitted laws (``tests/cases/search_model_cases.svh``) are made from the parameter files by ``make cases``.

Failures
--------

Every corner and sweep ran.
