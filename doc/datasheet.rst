Borsix datasheet
================

Borsix is a hard IP block for IHP SG13G2 that multiplies a 4 GHz LO by six and delivers 24 GHz into a 100 ohm differential load. One block sits in each transmit channel of a four-channel 24 GHz radar transmitter that distributes its LO at 4 GHz.

The whole multiplication happens in one bootstrapped Gilbert cell. The balun drives an npn13G2 pair in which each side is a current-steering pair of its own, a signal device and a catch device over an NMOS source. The pair's current is therefore a square wave whose duty the bias code sets against a reference. At 50% duty its third harmonic peaks (the pair's second 3f0 maximum) and its even harmonics cancel. The pair's collector current reaches the switching quad's emitters through a current transformer, whose secondaries feed a lumped delay line into the quad's bases. The quad is therefore steered by a copy of the current it carries, a quarter period later, and self-mixes 3f0 into 6f0. An interstage tank and a cascode output stage then drive the output tank and the load.

The best bias moves with input power, process and temperature, so the block searches its 5-bit bias code after each reset. A peak detector on the output, a sampled comparator and a small SystemVerilog state machine compare the output at two neighbouring codes per step and binary-search from mid-code. The result is held until the next reset.

The pair, the quad and the output stage are drawn, and every bench simulates their extracted netlists (capacitance only). The bias DAC, the detector, the comparator and the kit cells between the logic and the analog blocks are schematic. The balun, the quadrature network and the two tanks are lumped models. The search logic goes through the kit's stock OpenROAD flow, and a Verilog-A model fitted at each corner gives the harmonics against code, input power and balun imbalance.

Block diagram
-------------

::

   rf_in 50 ohm -> balun -> thg_pair -> quadrature -> quad -> interstage -> cascode_out -> tank -> rf_out_p/n (100 ohm)
                     ^ ct      ^ vbias, vref, vlim                                                |
                     |         |                                                                  v
                     +-------- bias_dac <- code[4:0] <- search (SV) <- dout <- samp_comp <- vdet <- peak_det

Pins
----

The ports below are those of the ``borsix`` subcircuit in ``circuits/borsix.spice``.

.. list-table::
   :header-rows: 1
   :widths: 18 10 18 54

   * - Pin
     - Direction
     - Domain
     - Description
   * - ``rf_in``
     - input
     - RF, 50 ohm to ``vss``
     - LO input, 4 GHz at 0 dBm available from 50 ohm. A 3.25 pF series capacitor in the balun's match blocks dc.
   * - ``rf_out_p``, ``rf_out_n``
     - output
     - RF, 100 ohm differential
     - 24 GHz output. The tank's centre tap feeds the output stage's collectors from ``vdd``, so both pins rest at ``vdd`` and the load must be differential or AC-coupled.
   * - ``clk``
     - input
     - ``vddl``
     - Search clock, 100 MHz.
   * - ``rst_n``
     - input
     - ``vddl``
     - Asynchronous reset, active low. While it is low the code is held at 16, and the search starts when it is released.
   * - ``done``
     - output
     - ``vddl``
     - Rises when the search has settled and stays high until the next reset.
   * - ``code4`` to ``code0``
     - output
     - ``vddl``
     - Bias code (``code4`` is the MSB), driven by the search logic. They are brought out for observation and must not be driven.
   * - ``vdd``
     - supply
     - core, 2.5 V
     - Supply of the RF path, the bias DAC and the detector.
   * - ``vddl``
     - supply
     - logic, 1.2 V
     - Supply of the search logic, the comparator and the kit cells.
   * - ``vss``
     - ground
     -
     - Ground and substrate.

The subcircuit also takes two parameters, ``bal_db`` and ``bal_deg``, which skew the balun model's amplitude and phase for the imbalance runs. Both are 0 in normal use.

Operating conditions
--------------------

Every row of the specification holds at 2.375 to 2.625 V on ``vdd``, 1.14 to 1.26 V on ``vddl`` and -40 to 85 C, with a 4 GHz, 0 dBm input from 50 ohm into a 100 ohm differential load. The band rows move the input to 3.667 and 4.333 GHz (22 and 26 GHz out). The sign-off corners below pair slow devices with the low supplies and fast devices with the high ones. Combinations of the ranges that no corner covers were run on the block benches alone, outside sign-off, and are recorded in ``doc/crossings.rst``.

.. begin generated corners, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors, capacitors, HBT
     - vdd (V)
     - vddl (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 2.5
     - 1.2
     - 27
   * - slow_cold
     - ss
     - wcs
     - 2.375
     - 1.14
     - -40
   * - slow_hot
     - ss
     - wcs
     - 2.375
     - 1.14
     - 85
   * - fast_cold
     - ff
     - bcs
     - 2.625
     - 1.26
     - -40

.. end generated corners

Each npn13G2 unit of the pair has one 0.07 x 0.9 um emitter, which the kit rates at 3.5 mA. Each side's NMOS source feeds two signal and two catch units, so no unit can carry a larger mean current than a quarter of the pair's dc current. The chain reads that bound at the settled code, with the LO on and with the search run before the LO arrives, and holds it to 3.5 mA (rows ``chain_pair_current`` and ``chain_pair_current_lo_off`` below). Because the sources set the current, no bias code can push a unit past its rating.

Power-up and the bias search
----------------------------

Hold ``rst_n`` low while ``vdd`` and ``vddl`` come up, apply the LO and run ``clk``, then release ``rst_n``. The search starts at code 16 and takes two clock cycles a step. In each step it holds a detector reading at code c and one at c+1, then moves c by 8, 4, 2 and 1 codes towards the larger reading. A fifth comparison keeps the better of the last two codes, and ``done`` rises within 12 cycles of the reset's release (120 ns at 100 MHz). The code does not follow temperature or input power afterwards. A new search needs a new reset.

With no LO during the search the comparator's offset decides every step, and the code lands wherever that leads (code 31 at every corner in the run below, listed under the design rows). Release ``rst_n`` only once the LO has settled, and assert it again whenever the LO has been switched off or its level changed.

Electrical characteristics
--------------------------

.. begin generated run, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

The figures below come from the sign-off run of commit 28fa112 (2026-12-24), made by ``signoff run signoff/borsix.toml`` (signoff 1.6c, verdict OPEN) and read from its output folder.

.. end generated run

The table gives every row of the specification with its limit and its figure at each sign-off corner. A blank cell is a corner at which the row is not run. A bold figure misses its limit, and a row that misses at any corner reads missed. ``signoff/pending`` gives the attempts and analysis behind each missed row.

The source column names the bench and the label that signoff gives the figure. signoff labels every chain and core figure schematic, because those benches also hold schematic blocks (the bias DAC, the detector and kit cells) beside the extracted pair, quad and output stage. A logic figure is configured, which means it is taken as the Icarus testbench prints it. Each rejection row is followed by the worst harmonic of the same runs before the search, read while the reset holds code 16 (chain figure ``rej_untrimmed_dbc``).

.. begin generated electrical, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10 8

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Source
     - Status
   * - ``sextupler_tt``

       whole circuit with its search, 6f0 output at typical
     - at least -4 dBm
     - +9.7
     -
     -
     -
     - chain, schematic
     - met
   * - ``search``

       search from mid-code settles within one code of the optimum of a full 32-code model sweep
     - at most 1 codes
     -
     -
     -
     -
     - model
     - not measured
   * - ``pout6``

       6f0 output power after the search, 4 GHz 0 dBm input
     - at least -4 dBm
     - +9.7
     - +6.5
     - +1.0
     - +13.1
     - chain, schematic
     - met
   * - ``rejection``

       every harmonic f0 to 8f0 other than 6f0 below 6f0, after the search
     - at least 20 dBc
     - 35.7
     - 31.6
     - 30.4
     - 32.6
     - chain, schematic
     - met
   * - ``rejection``, before the search, at code 16 (``rej_untrimmed_dbc``)
     - reported
     - 35.8
     - 31.6
     - 30.4
     - 32.5
     - chain, schematic
     - reported
   * - ``rejection_imbalance``

       rejection with 0.5 dB / 1.1 degree balun imbalance plus mismatch, after the search
     - at least 17 dBc
     - 26.8 to 36.2 (8 samples)
     -
     -
     -
     - chain, schematic
     - met
   * - ``rejection_imbalance``, before the search, at code 16 (``rej_untrimmed_dbc``)
     - reported
     - 26.8 to 36.6 (8 samples)
     -
     -
     -
     - chain, schematic
     - reported
   * - ``pout6_band``

       6f0 output at 22 and 26 GHz after a fresh search
     - at least -7 dBm
     - +4.7 at 22 GHz, +6.5 at 26 GHz
     - +3.7 at 22 GHz, 0.0 at 26 GHz
     - +0.3 at 22 GHz, -6.3 at 26 GHz
     - +7.5 at 22 GHz, +13.1 at 26 GHz
     - chain, schematic
     - met
   * - ``return_loss``

       input return loss at 4 GHz, 0 dBm, after the search
     - at least 10 dB
     - 14.2
     -
     -
     -
     - chain, schematic
     - met
   * - ``dc_power``

       DC power from both supplies, taken from a transient after the search
     - at most 95 mW
     - 94.8
     -
     -
     -
     - chain, schematic
     - met
   * - ``model_agreement``

       Verilog-A model against the transistors on 6f0 output power
     - at most 1.5 dB
     -
     -
     -
     -
     - model
     - not measured
   * - ``pout6_stretch``

       stretch: 6f0 output at typical
     - at least 0 dBm
     - +9.7
     -
     -
     -
     - chain, schematic
     - met (stretch)
   * - ``rejection_stretch``

       stretch: rejection at typical
     - at least 30 dBc
     - 35.7
     -
     -
     -
     - chain, schematic
     - met (stretch)
   * - ``logic_bench``

       self-checking bench of the search around the model, Icarus
     - at most 0
     - 0
     -
     -
     -
     - logic, configured
     - met
   * - ``logic_reset``

       reset test in Icarus: any unknown output after reset fails
     - at most 0
     - 0
     -
     -
     -
     - logic, configured
     - met
   * - ``logic_settle``

       search settles within 12 cycles of the 100 MHz clock
     - at most 12 cycles
     - 12
     -
     -
     -
     - logic, configured
     - met
   * - ``flow_route``

       stock OpenROAD flow, routed with no violation
     - at most 0
     - 0
     -
     -
     -
     - flow, configured
     - met
   * - ``flow_setup``

       worst setup slack at slow and fast corners, 5% derate
     - at least 0 ns
     - 6.39
     -
     -
     -
     - flow, configured
     - met
   * - ``flow_hold``

       worst hold slack at slow and fast corners, 5% derate
     - at least 0 ns
     - 0.18
     -
     -
     -
     - flow, configured
     - met

.. end generated electrical

Harmonics and balance
---------------------

The rejection of 5f0 and 7f0 rests on balance. They lie 4 GHz from 6f0, where the output tank, loaded to a Q near 2.5 by the 100 ohm load, takes only 2 to 3 dB off, and the interstage takes a few dB more. The pair's differential current and the quad's steering each change sign every half period, so with exact balance their product repeats every half period and holds even harmonics only. 5f0 and 7f0 therefore come from the balun's imbalance and the devices' mismatch. The table lists the harmonics at the load after the search at typical, balanced and with 0.5 dB / 1.1 degree imbalance at each mismatch sample. 4f0 and 8f0 are even. They cancel only as far as the quad's steering matches its current a quarter period later, so balance does not remove them.

.. begin generated balance, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

.. list-table::
   :header-rows: 1

   * - Case
     - Settled code
     - 6f0 (dBm)
     - 4f0 (dBc)
     - 5f0 (dBc)
     - 7f0 (dBc)
     - 8f0 (dBc)
   * - tt, balanced
     - 15
     - +9.7
     - -36.1
     - -41.0
     - -35.7
     - -44.2
   * - tt, 0.5 dB / 1.1 deg, sample 1
     - 16
     - +9.5
     - -36.1
     - -43.6
     - -42.0
     - -44.7
   * - tt, 0.5 dB / 1.1 deg, sample 2
     - 15
     - +9.2
     - -35.9
     - -39.1
     - -44.6
     - -43.4
   * - tt, 0.5 dB / 1.1 deg, sample 3
     - 17
     - +9.8
     - -36.1
     - -35.7
     - -32.0
     - -44.1
   * - tt, 0.5 dB / 1.1 deg, sample 4
     - 16
     - +9.6
     - -36.4
     - -35.7
     - -31.5
     - -46.9
   * - tt, 0.5 dB / 1.1 deg, sample 5
     - 15
     - +9.5
     - -36.1
     - -32.6
     - -26.8
     - -43.1
   * - tt, 0.5 dB / 1.1 deg, sample 6
     - 13
     - +9.7
     - -35.7
     - -34.1
     - -32.4
     - -42.7
   * - tt, 0.5 dB / 1.1 deg, sample 7
     - 13
     - +9.4
     - -36.2
     - -42.8
     - -51.5
     - -43.8
   * - tt, 0.5 dB / 1.1 deg, sample 8
     - 16
     - +9.7
     - -36.2
     - -38.1
     - -40.3
     - -42.7

.. end generated balance

The plot below gives the harmonics at the load at the optimum code of the core bench's sweeps at -6, 0 and +6 dBm input, read from the bench's records. The chain itself runs at 0 dBm only. The model sweeps below give the same levels in 1 dB steps at every corner.

.. begin generated plot_power, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

.. figure:: datasheet_power.png
   :width: 640

   Harmonics at the 100 ohm load against input power, core bench at tt and the optimum code of each sweep, no loop, read from the bench's records of the sign-off run of commit 28fa112 (2026-12-24).

.. end generated plot_power

Bias code
---------

The core bench runs the RF path from the balun to the load with the bias DAC and the detector but no comparator or logic, and steps through all 32 codes in one transient, 3 ns a code. It reads 6f0 at the load over the last half of each code's slot. The search can only land near the optimum if 6f0 has one maximum inside the code range at every corner and input power. Where the chain's search settles away from the sweep's optimum, the rows ``chain_code`` and ``chain_vdet`` below show whether the detector's level left its window.

.. begin generated plot_code, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

.. figure:: datasheet_code.png
   :width: 640

   6f0 at the load over the 32 codes at 0 dBm, core bench, no loop. A dot marks each sweep's optimum and a cross the code where the chain's search settled at that corner. From the sign-off run of commit 28fa112 (2026-12-24).

.. end generated plot_code

.. begin generated plot_code_power, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

.. figure:: datasheet_code_power.png
   :width: 640

   6f0 at the load over the 32 codes at tt for each input power of the core bench, with a dot at each optimum. From the sign-off run of commit 28fa112 (2026-12-24).

.. end generated plot_code_power

Band
----

For the band rows the chain runs a fresh search at each input frequency, so each point below is the output after its own search.

The 26 GHz edge is also run at slow_hot, where the output level and the detector's slope are lowest, over 8 fixed-seed mismatch samples (row ``search_mismatch_band``). There the search settles at codes 11 to 19, and 6f0 reads -6.7 to -5.9 dBm, never more than 0.21 dB under the same sample's level at code 16. ``make band_mismatch`` runs the same samples at 22, 24 and 26 GHz outside sign-off; on commit 28fa112, the commit of the run above, they read -0.28 to +0.69, +0.48 to +1.48 and -6.72 to -5.85 dBm.

.. begin generated plot_band, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

.. figure:: datasheet_band.png
   :width: 640

   6f0 at the load after a fresh search at 22, 24 and 26 GHz, chain bench at every corner, from the sign-off run of commit 28fa112 (2026-12-24).

.. end generated plot_band

Design rows
-----------

The design review added rows of the project's own for the device voltages, the pair's current, the code range and the spectral purity. Those judged on the chain and core benches are below, from the same run. The block benches' rows are listed with their findings in ``doc/design_review.rst``.

.. begin generated design, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 10 8

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - Source
     - Status
   * - ``core_optimum``

       code of the largest 6f0 at the load in a sweep of all 32 codes, no loop
     - 3 to 28 code
     - 15
     - 14
     - 15
     - 16
     - core, schematic
     - met
   * - ``core_curvature``

       6f0's curvature at the top of the fitted model law, with the law's first nulls 16 codes or more from the optimum; at the detector's slope at each corner's level (tt 43, slow_cold 28, slow_hot 12.5, fast_cold 67 mV/dB, peak bench) twice the lower bound moves vdet by 0.8, 0.5, 0.2 and 1.2 mV
     - 0.009 to 0.084 dB/code^2
     - 0.013
     - 0.00931
     - 0.0145
     - 0.0121
     - core, schematic
     - met
   * - ``core_maxima``

       local maxima of 6f0 at the load over codes 0 to 31, ends included
     - exactly 1
     - 1
     - 1
     - 1
     - 1
     - core, schematic
     - met
   * - ``core_optimum_power``

       optimum code at -6 and +6 dBm input
     - 3 to 28 code
     - 14 at -6 dBm in, 16 at +6 dBm in
     -
     -
     -
     - core, schematic
     - met
   * - ``core_maxima_power``

       local maxima of 6f0 over the codes at -6 and +6 dBm input
     - exactly 1
     - **2** at -6 dBm in, 1 at +6 dBm in
     -
     -
     -
     - core, schematic
     - missed
   * - ``core_2f0``

       2f0 against 6f0 at the cascode input, pair, quad and interstage
     - at most -8 dBc
     - -22.1
     - -21.9
     - -18.1
     - -16.8
     - core, schematic
     - met
   * - ``core_4f0``

       4f0 against 6f0 at the cascode input
     - at most -21 dBc
     - -45.3
     - -34.5
     - -31.4
     - -34.4
     - core, schematic
     - met
   * - ``core_8f0``

       8f0 against 6f0 at the cascode input
     - at most -21 dBc
     - -30.3
     - -23.9
     - -23.5
     - -28.9
     - core, schematic
     - met
   * - ``quad_quarter``

       quad switching against a quarter period after the tail current, at f0, at the optimum code
     - at most 3 deg
     - 0.46
     - 2.90
     - 2.68
     - **3.45**
     - core, schematic
     - missed
   * - ``quad_quarter_power``

       quarter-period error at -6 and +6 dBm input
     - at most 3 deg
     - 0.95 at -6 dBm in, 0.53 at +6 dBm in
     -
     -
     -
     - core, schematic
     - met
   * - ``chain_vce``

       smallest mean Vce of the pair, quad and output stage devices over the last window
     - at least 0.8 V
     - 0.928
     - 0.918
     - 0.930
     - 0.928
     - chain, schematic
     - met
   * - ``chain_vce_peak``

       largest instantaneous Vce of every npn13G2 in the signal path and the detector
     - at most 2 V
     - 1.955
     - 1.794
     - 1.566
     - **2.505**
     - chain, schematic
     - missed
   * - ``chain_vbc``

       largest base-collector forward bias of the pair, quad and output stage devices
     - at most 0.3 V
     - **0.329**
     - **0.521**
     - **0.307**
     - **0.698**
     - chain, schematic
     - missed
   * - ``chain_code``

       settled code off both ends of the range
     - 1 to 30 code
     - 15
     - 15
     - 15
     - 18
     - chain, schematic
     - met
   * - ``chain_pair_current``

       largest mean collector current a pair unit can carry at the settled code, a quarter of the pair's dc current
     - at most 3.5 mA
     - 2.11
     - 1.78
     - 1.70
     - 2.60
     - chain, schematic
     - met
   * - ``chain_pair_current_lo_off``

       the same with the search run before the LO arrives
     - at most 3.5 mA
     - 2.12
     - 1.76
     - 1.72
     - 2.59
     - chain, schematic
     - met
   * - ``chain_pair_current_lo_off``, settled code with the LO off (``code``)
     - reported
     - 31
     - 31
     - 31
     - 31
     - chain, schematic
     - reported
   * - ``chain_vdet``

       detector level at the settled code
     - 0.2 to 0.85 V
     - 0.588
     - 0.463
     - 0.319
     - 0.839
     - chain, schematic
     - met
   * - ``chain_spur``

       output power outside the bins of n f0 (n = 0 to 10) against 6f0
     - at most -40 dBc
     - -74.4
     - -67.0
     - -66.9
     - -62.8
     - chain, schematic
     - met
   * - ``search_mismatch_band``

       6f0 after a fresh search at 26 GHz, mismatch on every device; 22 and 24 GHz run outside sign-off (make band_mismatch)
     - at least -7 dBm
     -
     -
     - -6.7 to -5.9 (8 samples)
     -
     - chain, schematic
     - met

.. end generated design

Layout
------

The three drawn cells are leaf cells, each signed off in a configuration of its own (``signoff/thg_pair.toml``, ``signoff/quad.toml`` and ``signoff/cascode_out.toml``) with DRC, LVS, extraction and one row on a short bench.

.. begin generated cells, written by python3 -m borsix.datasheet RUN_FOLDER --commit HASH --date DATE

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um^2)
     - Wiring, extracted (fF)
     - Verdict of its own configuration
   * - ``quad``
     - 5415
     - 80.2
     - SIGNOFF PASS
   * - ``thg_pair``
     - 5641
     - 135.9
     - SIGNOFF PASS
   * - ``cascode_out``
     - 9089
     - 224.5
     - SIGNOFF PASS

.. end generated cells

The bias DAC, the detector, the comparator and the logic are not drawn yet, and the balun, the quadrature network and the tanks are lumped models, so the block has no outline, area or pin placement yet. They will come with the 2x2 channel floorplan and its electromagnetic balun model.

.. figure:: layout_thg_pair.png
   :width: 640

   ``thg_pair``: signal and catch units ABBA on each side with the clamp diodes at the middle and a dummy at each end, the two sources below. Drawn by ``layout/core.py`` and pictured by ``layout/picture.py``.

.. figure:: layout_quad.png
   :width: 640

   ``quad``: cross-coupled common centroid (ABBA on ``ep``, BAAB on ``en``). Drawn by ``layout/core.py`` and pictured by ``layout/picture.py``.

.. figure:: layout_cascode_out.png
   :width: 640

   ``cascode_out``: transconductor and cascode rows, each its own mirror image about the differential axis. Drawn by ``layout/core.py`` and pictured by ``layout/picture.py``.

Behavioural model
-----------------

``model/borsix.va`` is a Verilog-A model of the block for system simulation, compiled by OpenVAF. It takes the LO at its 50 ohm port, normalises it to its own amplitude and draws each harmonic at the 100 ohm load from the Chebyshev polynomial of that order, scaled by a fitted law of bias code, input power and balun imbalance. 6f0 follows cos squared of the bias offset from its optimum, and the odd harmonics grow with the imbalance. The ``model`` bench fits it at each corner from the DAC's map and the RF core at a few codes and powers, sweeps all 32 codes through the compiled model and compares it with the transistors of its own chain run (rows ``search`` and ``model_agreement`` above). ``make sweeps`` records the model over code, over input power from -6 to +6 dBm and over imbalance at each corner in ``doc/sweeps/``, whose page names the run that made them.

.. figure:: sweeps/codes.png
   :width: 640

   6f0 of the fitted model against code at each corner, 0 dBm (``make sweeps``, see ``doc/sweeps/README.rst``).

.. figure:: sweeps/power.png
   :width: 640

   Harmonics of the fitted model against input power at the optimum code, each corner (``make sweeps``).

Regenerating the tables and plots
---------------------------------

The tables and plots above are written between the ``.. begin generated`` and ``.. end generated`` comments, and into ``doc/datasheet_*.png``, by ``borsix/datasheet.py`` from the output folder of one sign-off run. The prose is written by hand. After ``make test``, run::

   python3 -m borsix.datasheet build/signoff/borsix --commit $(git rev-parse --short HEAD) --date YYYY-MM-DD

with the commit and the date of the run. The command reads ``report.json`` and ``spec/values.csv``, the post logs and core records of the chain and core runs, and the drawn cells' reports beside the folder. It stops without writing anything if any of them is missing or garbled.
