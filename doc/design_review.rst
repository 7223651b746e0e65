Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below was shown with a failing case, and the plan was changed before design work started. No limit of the specification was eased. The last column names the bench and the sign-off row in ``signoff/borsix.toml`` that cover the finding. These rows are the project's own and run at every corner unless the row says otherwise. A row that is still missed stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Bench and row
   * - 1
     - One output tank cannot reject 2f0. At tt and 0 dBm the quad leaves 2f0 about 9.5 dB above 6f0, and a tank loaded to Q 3 takes only 18.1 dB off, so 2f0 lands at -16.6 dBc.
     - high
     - An interstage tank (Q 10 at 24 GHz) loads the quad ahead of the cascode. With the cascode's real input it needed series traps at 8 and 16 GHz as well (design notes).
     - ``core``: rows ``core_2f0`` (at most -8 dBc), ``core_4f0`` and ``core_8f0`` (at most -21 dBc) at the cascode input. ``chain``: locked row ``rejection``.
   * - 2
     - A linear current DAC into a diode gives steps from 7.4 mV at code 3 to 0.9 mV at code 28, so near a broad optimum one code moves 6f0 by 0.005 dB and a 2 mV offset sends the search astray.
     - high
     - Equal voltage per code: binary NMOS sinks, all copies of one unit, pull ``vbias`` down a poly resistor leg that is a copy of the ``vref`` leg, about 5.7 mV per code at tt, ratio 1.05.
     - ``dac``: row ``dac_steps`` (step ratio at most 1.5). The step's size in dB per code belongs to the model bench, which is not built yet.
   * - 3
     - The old offset rule admitted an offset that ends the search two codes off at most optimum positions.
     - high
     - Total comparison error under half the detector's difference between the optimum and two codes away, at the flattest corner and -4 dBm output (about 3 mV).
     - ``comparator``: row ``comparator_offset`` (1.5 mV at each of 8 mismatch samples). ``model``: locked row ``search`` (not built yet).
   * - 4
     - HBT self-heating (about 5 ns) spans the sampling window, so a comparison after a jump sees a quarter of the intended difference.
     - high
     - The first reading settles 10 ns after its jump. With the steering pair the sources fix the current, so a code step moves only the duty and the pair's heating barely changes; the bench reads the settling from the pair's own 3f0.
     - ``bias_step``: row ``bias_settling`` (residual at most 0.1 code 10 ns after an 8-code jump, self-heating on).
   * - 5
     - At slow_cold and 1.14 V a transmission gate has a dead zone near 0.55 V and an NMOS-input latch sits at threshold.
     - high
     - NMOS sampling switches at ``vddl``, PMOS inputs. Since finding 42 the switches tie the holds' far ends to ground, so they see no part of ``vdet``, whose window of 0.2 to 0.85 V is now the detector's.
     - ``comparator``: rows ``comparator_window`` (0.5 mV decisions of both signs at both ends of the window) and ``comparator_resolution`` (2 ns). ``peak``: rows ``detector_low`` and ``detector_high``.
   * - 6
     - Resistive quad loads with bases tracking ``vdd`` forward-bias the quad's base-collector junctions by 0.4 to 0.6 V at the signal peaks, and the pair's Vce drops to 0.75 V at slow_cold.
     - high
     - The interstage tank feeds the quad's collectors at ``vdd``. The quad's bases sit at a fixed 0.35 to 0.45 V below ``vdd``.
     - ``chain``: rows ``chain_vce`` (mean Vce at least 0.8 V), ``chain_vce_peak`` (at most 2.0 V) and ``chain_vbc`` (forward Vbc at most 0.3 V) over the last window.
   * - 7
     - Detector followers with collectors on ``vdd`` see 1.6 to 1.98 V at fast_cold, above BVceo.
     - medium
     - The followers take their collectors from a decoupled node at least 0.5 V below ``vdd``.
     - ``peak``: rows ``detector_vce`` (at most 1.3 V) and ``detector_decay`` (at most 0.5 ns).
   * - 8
     - A second-order all-pass is a quarter-period delay only at f0 and 3f0. The 5f0 and 7f0 of the square pair current land at the wrong phase, and 6f0 falls 10 dB.
     - high
     - The pair's current flows through an integrating capacitor to the quad's emitters, and coupled secondaries copy its voltage to the quad's bases, so the crossings sit a quarter period after the current's whatever the capacitance.
     - ``core``: row ``quad_quarter`` (at most 3 degrees at the optimum code, every corner) and ``quad_quarter_power`` (tt at -6 and +6 dBm).

Review of the first cut
-----------------------

The first cut was read as a whole, and the pair was characterised alone on the kit's card to find where its second 3f0 maximum lies at 4 GHz. Findings 9 to 26 came out of that reading, two further reviews of the changed plan and the first clean-clone run. Three more cases came from a second review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Bench and row
   * - 9
     - The search settled at code 31 at every corner, because the voltage-biased pair's maximum lay above the DAC's range and beyond the kit's 3.5 mA per emitter.
     - high
     - Each side of the pair is a current-steering pair over its own NMOS source, with a catch device whose base sits at ``vref`` and whose collector crosses to the other side. The code sets the duty, and the maximum sits near ``vbias`` = ``vref``, which the DAC tracks.
     - ``core``: rows ``core_optimum`` (codes 3 to 28) and ``core_maxima`` (one) at every corner, ``core_optimum_power`` and ``core_maxima_power`` at -6 and +6 dBm. ``chain``: ``chain_code`` (1 to 30), ``chain_pair_current``.
   * - 10
     - A maximum of 30 dB per V squared made the readings one and two codes away differ by 40 uV.
     - high
     - The pair's duty gives a sharper maximum, but the clamp that holds the drive over input power flattens it again (0.005 to 0.02 dB one code away in the core sweeps). It stays open with the ``search`` row.
     - ``model``: locked row ``search`` (not built yet). ``core``: ``drop1_db`` printed.
   * - 11
     - 6f0 spread 23 dB over the corners.
     - high
     - The search now compensates the duty, and the cascode's current holds within 3% over temperature. The pair's current, the quad's conversion and the HBT corner still leave 20 dB (listed with its analysis).
     - ``chain``: locked rows ``pout6`` and ``pout6_band`` at every corner.
   * - 12
     - One CI run cost 378 CPU minutes.
     - high
     - Level shifters dropped (NMOS sinks at ``vddl``), kit inverters instead of buffers on the code lines, the sampler's gates cut, the sources drawn with four fingers.
     - CPU time of every bench in the README.
   * - 13
     - An oscillation away from the harmonics would pass every row.
     - medium
     - The chain's post reads the power outside the bins of n f0 (n = 0 to 10).
     - ``chain``: ``chain_spur`` (at most -40 dBc) at every corner.
   * - 14
     - The balun's imbalance was calibrated on a stand-in load.
     - medium
     - The balun bench drives the pair at code 16 from its own DAC at 0 dBm and reads the imbalance at the bases; the model's maps were fitted on that bench.
     - ``balun``: rows ``balun_amplitude`` and ``balun_phase``.
   * - 15
     - The comparator's offset was set by the latch (0.3 to 12 mV over 8 samples).
     - high
     - A preamplifier ahead of the latch, with its offset stored on its coupling capacitors while both holds sit at the same level; four stages since finding 42.
     - ``comparator``: ``comparator_offset`` over 8 samples.
   * - 16
     - The cascode's voltages were not checked in the chain.
     - medium
     - ``chain_vce_peak`` covers every npn13G2 of the signal path and the detector; the cascode's bases sit 360 ohm from ac ground at dc.
     - ``chain``: ``chain_vce_peak``, ``chain_vbc``. ``cascode``: ``cascode_vce_peak``, ``cascode_vce_low``, ``cascode_vce_high``.
   * - 17
     - No voltage-biased point met the current rule.
     - high
     - The steering pair of finding 9 (its sources bound the current at every code).
     - As finding 9.
   * - 18
     - The output stage was compressed at its target.
     - high
     - About 10 mA a side with per-unit degeneration.
     - ``cascode``: ``cascode_compression`` (at most 0.5 dB) at every corner.
   * - 19
     - The step rule admitted two-code misses.
     - medium
     - The comparison error is held under 2 k d squared, not 3 k d squared.
     - ``comparator_offset``; locked ``search`` (not built yet).
   * - 20
     - A search without the LO drove the pair to twice the rated current.
     - high
     - The sources bound the pair's current at every code.
     - ``chain``: ``chain_pair_current_lo_off`` (LO off during the search).
   * - 21
     - The named CPU levers did not close the budget.
     - medium
     - MOS count cut as in finding 12; the extraction's finger count cut; the core sweep at 3 ns a code; the chain's search at up to 4 ps between measured windows held near 0.9 ps. The run is still over its budget (listed with its attempts).
     - CPU time in the README.
   * - 22
     - Bare current sources saturated every cycle and spiked the current.
     - high
     - Catch devices take the current in the off half-wave, so the sources never saturate.
     - ``core`` and ``chain`` rows as finding 9; ``thg_pair``'s own row on 3f0.
   * - 23
     - At +6 dBm the maximum flattened to 25 dB per V squared.
     - high
     - Antiparallel diodes across the bases hold the drive near 0.47 V a base from 0 dBm up, and the balun delivers about 3 dB more so that -6 dBm still switches.
     - ``core``: ``core_maxima_power`` at -6 and +6 dBm.
   * - 24
     - ``chain_vbc`` could not close at slow_cold with the first drive.
     - high
     - The quad's bases sit 0.2 V under ``vdd`` and ``vref`` is one Vbe plus 0.3 V. At slow_cold the base peaks still reach 0.62 V over the collectors (listed).
     - ``chain``: ``chain_vbc`` at every corner.
   * - 25
     - The quad's quarter period moved with input power.
     - high
     - Catch devices remove the spike; a series poly resistor in each steering path sets the delay.
     - ``core``: ``quad_quarter`` and ``quad_quarter_power``.
   * - 26
     - Nothing bounded current or level at fast_cold.
     - high
     - Sources bound the pair's current, the cascode's density holds over temperature.
     - ``chain``: ``chain_vdet`` (0.2 to 0.85 V since finding 42) at every corner; DC power printed at every corner.
   * - R1
     - Rows that must hold on the extracted core were signed off on the schematic.
     - high
     - The pair, the quad and the output stage are drawn, each with its own configuration of kind analog, and every bench of the main configuration simulates their extracted netlists.
     - ``signoff/thg_pair.toml``, ``signoff/quad.toml``, ``signoff/cascode_out.toml``; every chain row.
   * - R2
     - A search starting beyond a null can climb the wrong lobe.
     - high
     - The DAC's span stays inside the nulls: one maximum over codes 0 to 31 at every corner and at -6 and +6 dBm.
     - ``core``: ``core_maxima`` and ``core_maxima_power``.
   * - R3
     - The 22 and 26 GHz budget understated the tanks' loss.
     - medium
     - 3.5 dB budgeted for the tanks, interstage loaded Q under 5, traps at 8 and 16 GHz. On the drawn output stage the tanks lose 4.6 to 6.9 dB at the band edges, and both rows are listed.
     - ``cascode``: ``cascode_band``; ``chain``: ``pout6_band``.

Review of the second cut
------------------------

The second cut was read with its benches, rows and open items, and short runs of the extracted core at a held code located its losses. Findings 27 to 35 came from that reading, 36 to 40 from a review of the changed plan by hand calculation and a script of the delay line's transfer, and 41 from a first realisable model of the steering network.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix taken
     - Bench and row
   * - 27
     - The quad's steering was the integral of the pair's current, which lags every harmonic by 90 degrees where a quarter-period delay lags the nth by n times 90. At tt its phase errors were -10, +78 and +104 degrees at f0, 3f0 and 5f0, and 4f0 at the cascode input was -11.6 dBc (-5.5 at slow_hot).
     - high
     - A current transformer in the collector paths feeds a ten-section lumped line, so the steering is a linear copy of the pair's current delayed by a quarter period. The line ends in about three times its impedance, which pins its phase against the MIM corner.
     - ``quad``: ``quad_steering_peak`` (0.15 to 0.3 V) at every corner, at -6 and +6 dBm and at both band edges, with the phase errors, b3/b1 and the winding's drop printed. ``core``: ``core_2f0``, ``core_4f0``, ``core_8f0``, ``quad_quarter``.
   * - 28
     - The drawn core's 24 GHz wiring (the quad's outputs and the output stage's base tracks, about 15 fF) pulled the interstage from 24.15 to 21.55 GHz and cost 5.8 dB of 6f0 at tt.
     - high
     - The quad's outputs run on Metal5, 3.5 um apart, with one riser each at opposite ends. The output stage's far base tracks moved to Metal5. The interstage is centred on the extracted load.
     - ``extraction``: ``extraction_loss`` (at most 1.5 dB) at every corner, drawn cells as schematics against extracted.
   * - 29
     - The tails follow supply, rppd and beta, about 2 dB of 6f0 each way.
     - medium
     - Not taken in this cut. A reference for every tail is the next step, and the spread of 6f0 over the corners stays listed.
     - Listed in ``signoff/pending`` (``chain_vdet``, ``detector_high``, ``core_curvature``).
   * - 30
     - The band was centred low (22 GHz +2.0 dBm, 26 GHz -6.6 dBm at tt).
     - medium
     - The interstage was centred with the new steering in place, with every inductor at 0.88 of its schematic-only value.
     - ``chain``: ``pout6_band`` at both edges; the two figures in the README.
   * - 31
     - The output stage's bench drove it at a level the core never gave.
     - medium
     - The bench drives each corner at the core bench's 6f0 at the cascode input plus 3 dB, set through the stage's transimpedance at 24 GHz, with the extracted quad's output capacitance as the stand-in.
     - ``cascode``: ``cascode_compression``, ``cascode_vce_peak``.
   * - 32
     - The measurement's device figures had no known-answer test.
     - medium
     - Not taken in this cut (listed).
     - pytest.
   * - 33
     - The search was not tried at the comparator's real offset.
     - medium
     - Not taken in this cut (listed).
     - The logic bench's model cases.
   * - 34
     - Stale figures in the documents and open items.
     - low
     - The README, the datasheet and the open items are restated from one clean-clone run named with its commit and the machine's cores.
     - README, ``signoff/pending``.
   * - 35
     - A crashed ``signoff sim`` under ``make chain`` and an unreachable optimum in the fit could pass silently.
     - low
     - Not taken in this cut (listed).
     - pytest; the Makefile.
   * - 36
     - A lumped line of four 15.6 ps sections cannot hold 3 ps over f0 to 5f0 and the MIM corner.
     - high
     - Ten sections of 6.1 ps with adjacent coils coupled (which flattens the constant-k dispersion), the quad's bases as the last shunt, and an end at about three times the line's impedance.
     - ``quad``: phase errors printed at every corner; ``core``: ``core_4f0``, ``quad_quarter``.
   * - 37
     - A sense resistor would forward-bias the pair by another 0.1 V at slow_cold.
     - high
     - A current transformer with 0.9 nH one-turn primaries. Its drop at the instant of the pair's Vbc peak is 7 to 56 mV over the corners.
     - ``quad``: the drop printed; ``chain``: ``chain_vbc``.
   * - 38
     - An unsettled reference would send the search to code 31.
     - high
     - Not taken in this cut. It goes with the reference of finding 29.
     - Listed.
   * - 39
     - A fixed delay is wrong at the band edges.
     - medium
     - The quad bench runs at 3.667 and 4.333 GHz, and the interstage's centre was chosen with the new steering so that 22 and 26 GHz balance at tt.
     - ``quad``: ``quad_steering_peak_band``; ``chain``: ``pout6_band``.
   * - 40
     - A 12 percent tail budget cannot close with a bandgap over rppd.
     - medium
     - Not taken in this cut. It goes with the reference of finding 29.
     - Listed.
   * - 41
     - A current transformer advances f0 and drops more than planned.
     - medium
     - The network is judged by its outcome at the quad bench. A larger secondary (32 nH with its winding capacitance of 39 fF modelled) and the reflecting end cut the f0 advance to 0.5 to 3.4 ps at 4 GHz.
     - ``quad``: phase errors and drop printed; ``core_4f0``, ``core_8f0``; ``chain``: ``chain_vbc``.
   * - 42
     - Under mismatch at slow_hot the search follows the comparator's offset, about 1 mV rms in the search's timing against 0.35 mV a code, and all eight 26 GHz samples settle at code 1 or 31, under -7 dBm.
     - high
     - Holds between ``vdet`` and switches to ground behind a 0.6 kohm, 0.5 pF filter, four preamplifier stages, and the detector at 0.64 of the output swing.
     - ``chain``: ``search_mismatch_band``. ``comparator``: ``comparator_offset`` in the search's timing. ``peak``: ``detector_slope``, ``detector_vbc``, ``detector_vbe_reverse``.
