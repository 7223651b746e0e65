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
     - Equal voltage per code: a binary current into a diode replica with a dominant series resistor, 3.5 to 4.2 mV per code at tt, ratio 1.2.
     - ``dac``: row ``dac_steps`` (step ratio at most 1.5). The step's size in dB per code belongs to the model bench, which is not built yet.
   * - 3
     - The old offset rule admitted an offset that ends the search two codes off at most optimum positions.
     - high
     - Total comparison error under half the detector's difference between the optimum and two codes away, at the flattest corner and -4 dBm output (about 3 mV).
     - ``comparator``: row ``comparator_offset`` (1.5 mV at each of 8 mismatch samples). ``model``: locked row ``search`` (not built yet).
   * - 4
     - HBT self-heating (about 5 ns) spans the sampling window, so a comparison after a jump sees a quarter of the intended difference.
     - high
     - The first reading settles 10 ns after its jump. The bias replica is a diode-connected Nx=2 device like one side of the pair, so its heating moves ``vbias`` against the pair's.
     - ``bias_step``: row ``bias_settling`` (residual at most 0.1 code 10 ns after an 8-code jump, self-heating on).
   * - 5
     - At slow_cold and 1.14 V a transmission gate has a dead zone near 0.55 V and an NMOS-input latch sits at threshold.
     - high
     - ``vdet`` moved to 0.15 to 0.35 V, NMOS sampling switches at ``vddl``, PMOS-input StrongARM whose input sources sit on ``vddl`` (about 0.5 V overdrive).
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
     - ``core``: row ``quad_quarter`` (at most 3 degrees), with 6f0 printed against an ideal quarter-period delay in the same bench.
