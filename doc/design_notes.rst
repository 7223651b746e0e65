Design notes
============

Each entry is a failure met while building the design, with its cause and the fix that was taken. Block figures come from `signoff sim` runs of the named bench at the corner named, made while designing, and say whether the cell was schematic or extracted. The first cut's chain figures come from the clean-clone `.ci/run` of 2026-12-20.

Chain bench
-----------

**The first chain run timed out.** With gear integration and 1 ps steps, one chain run at tt needed more than 20 CPU minutes and was stopped by its time limit. About 130 PSP MOS devices (bias DAC, sampler, kit buffers) are evaluated at every Newton iteration, at roughly 2 ms an iteration, and the 24 GHz output holds the step near 1 ps for the whole 140 ns. Trapezoidal integration at 2 ps holds 6f0 within 0.1 dB of a 0.5 ps gear run, where gear at 2 ps damps it by 2.4 dB and trapezoidal at 3 ps loses 0.5 dB. The chain now runs trapezoidal at 2 ps with reltol 1e-3, about 10.5 CPU minutes at tt.

**The 2 ps chain reads 6f0 0.25 dB low.** On the extracted core the claim above no longer holds. The first 19 ns of the chain at tt (code 16, 6f0 over 9 to 13 ns) gave -2.16 dBm with trapezoidal steps of 2 ps, -2.03 at 1.5 ps, -1.96 at 1.25 ps, -1.91 at 1 ps and -1.84 at 0.5 ps, against -1.91 dBm from a 0.5 ps gear run. The error falls as the square of the step, as it should for trapezoidal integration. Larger steps did not help either way. With trtol at its default ngspice holds the step near 2 ps by truncation error alone, and a 3 or 4 ps ceiling changed nothing, because any XSPICE device in the circuit lowers trtol to 1. Raising it back (``set xtrtol=7``) let the step grow and lost 0.5 dB at 3 ps and 1.2 dB at 4 ps. A 1.25 ps ceiling holds 6f0 within 0.06 dB of the gear run, but it could not be kept (next note), so the chain and the model bench's core runs stay at 2 ps, and their 6f0 reads about 0.25 dB under the fine runs. A profile of the same 19 ns (``perf``, ``.option acct``) puts 45% of the time in the PSP model's evaluation, 17% in factoring the matrix with the default solver, and most of the rest in the HBTs. KLU factors the 1288-equation matrix in half the time (131 to 109 CPU seconds for 30 ns), and abstol 1e-10 saves 6% of the Newton iterations without moving 6f0 by more than 0.001 dB, but neither is kept (next note). The reset and the settling after ``done`` are 16 ns shorter, because 6f0 settles within 0.03 dB by 8 ns after the start and within 0.01 dB by 4 ns after ``done`` at every corner of the last clean-clone run. With the LO off only the logic's edges need small steps, so that case runs with a 20 ps ceiling in 34 CPU seconds instead of about 5 minutes.

**The search ends at the top code.** At tt and slow_cold the chain's search settles at code 31. The DAC spans 0.89 to 1.01 V at tt, while the pair's 6f0 keeps rising to about 1.3 V, where the pair would carry 3.7 mA per emitter and forward-bias its base-collector junctions by 0.4 V. We kept the DAC under the rated current and accept that the optimum lies above its range for now. The optimum is also flat (about 30 dB/V^2), so a step of 0.05 to 0.15 dB per code near it would need 40 to 70 mV per code, which 32 codes of a Vbe bias cannot span. A larger pair that reaches its second maximum within the rated current density is the next step.

**The balun rows errored under the whole sign-off.** Run one corner at a time, the balun bench met its rows. Across the four corners, signoff refused them because the deck never uses vdd, so the same figure would be reported under every corner's name. The balun is passive, and only its kit capacitors follow the corner. Each balun row now gives that as its reason.

**The logic testbench flagged known outputs as unknown.** Icarus returned true from `$isunknown` on a concatenation of known outputs, and a reset held low from time zero gave no edge to the asynchronous reset. The testbench now tests the reduction XOR against x, and drops reset from high at 1 ns.

**A DAC fault with a wrong binary weight voided its row.** A bit-3 mirror drawn at the wrong width makes some steps negative, so the step ratio came out negative and signoff would not judge it. The planted DAC fault widens the step resistor instead, which leaves every step positive and unequal (ratio 1.54 at tt).

**Straight-line resampling lost 0.1 dB at 7f0.** The measurement code resamples the simulator's uneven steps onto a uniform grid before the DFT. Linear interpolation between points 2 ps apart damps 28 and 32 GHz by about 0.1 dB, which the synthetic test caught at 7f0. Cubic Hermite interpolation with slopes from the neighbouring points brings every order within 0.003 dB.

**The model bench's chain hung in a checkout whose path has capitals.** In a clean clone under a ``mktemp -d`` folder (``/tmp/tmp.`` and mixed-case letters), the model bench's chain at tt sat in ngspice for 33 minutes with 0.7 s of CPU, both its threads waiting on each other in the Icarus co-simulation. ngspice lowercases the ``d_cosim`` path, the model bench wrote the logic's absolute path into its deck, and vvp could not open the lowercased file; the co-simulation then waits instead of failing. The chain bench itself was not touched, because signoff copies the logic into each run folder and names it from there. The model bench now does the same: it copies ``build/rtl/search.vvp`` into its chain folder, and its deck names ``./search.vvp``.

**The search under mismatch took the run over its CPU budget.** With the 8 mismatch samples at slow_hot at 22 and 26 GHz, the clean-clone run of commit c509fd3 took 236 CPU minutes against 180, and its chain runs alone 167 minutes of run time. A profile of the tt chain (``rusage all``) read 82245 time points, 27% of them rejected, and 3.9 Newton iterations a point, 191 of its 244 seconds in device evaluation. Two changes cut it, and the clean-clone run of commit 72c0bce took 151.7 CPU minutes (README, Simulation cost).

- The search's step. xtrtol 5 lets the search step grow to about 3.4 ps at tt instead of 2.4 ps, and the charges that hold the windows now run at 125 GHz, which keeps the windows near 0.85 ps at that tolerance. The whole chain bench ran twice on the same circuits, 16 simulations sharing 8 cores (``signoff sim signoff/borsix.toml chain``, xtrtol 3 then 5). Every run finished and every row held in both. Where the code settled the same, 6f0 moved by 0.015 dB or less. 20 of the 36 LO runs settled on another code, one to three codes apart but for fast_cold's 26 GHz run at code 10 against 20, and 6f0 moved by -0.04 to +0.22 dB there, because the law is flat at its top. The tt runs took about a fifth less time. In a 26 GHz mismatch sample at slow_hot with the comparator's holds saved (circuits of commit c509fd3), the held differences that the latch judged were 0.12, -0.99, -0.41, -0.17 and -0.01 mV in a run at 0.9 ps. At xtrtol 3 they moved from those by up to 0.29 mV, at 5 by up to 0.44 mV, and each decided the same way.
- The band's edges. The row now runs the 8 samples at 26 GHz only, where the level and the detector's slope are lowest. ``make band_mismatch`` runs the same samples at 22, 24 and 26 GHz outside sign-off, with its own configuration in ``build/band_mismatch``, and its results stand in the README.

Third-harmonic pair and quad
----------------------------

**Nx=4 pair did not clip at 12 mA.** With about 0.9 V differential at the bases the collector current peaked at 20 to 30 mA with no upper clipping, because a resistive tail held under 0.15 V cannot limit current. The pair went to Nx=2 per side. Note that the second third-harmonic maximum of an Nx=2 pair at this drive needs about 19 mA, so the pair now sits on the rising side of its second lobe near 13.6 mA at tt (3.4 mA per emitter).

**LC low-pass steering with the tail direct lost 13 dB.** The series LC in the steering path is a short at f0 and took most of the fundamental away from the quad's tail, so 6f0 sat 13 dB under the ideal delay and 4f0 at -7 dBc. The pair's current now flows through an integrating capacitor (1.7 pF cap_cmim) on its way to the quad's emitters. The voltage across it is the integral of the current, so its zero crossings sit a quarter period after the current's whatever the absolute capacitance. A parallel 8.2 nH carries the dc.

**Collector tap from the integrating tail put the quad in saturation.** Taking the steering from the pair's collectors gave a 78 degree quarter-period error and 0.75 V of base-collector forward bias, because the quad emitter's swing, in phase with the current, dominated. Coupled secondaries on the dc inductor now copy only the capacitor's voltage to the quad's bases.

**Cross-coupled capacitors made a 2f0 loop.** Equal capacitors meant to cancel the emitter swing closed a common-mode loop through the quad's emitters and put 0.46 V of 2f0 on the collectors. They were dropped.

**A damped secondary followed the poly corner.** A 300 ohm resistor across the quad's bases gave a 12 degree error that moved with the resistor corner. The damping was dropped and the secondary inductance trimmed instead.

**2f0 at -1.5 dBc with the real cascode.** The interstage met its harmonic targets with a stand-in load but not with the cascode's input (about 680 ohm and 67 fF per side at tt), which loads it to a Q near 6. Series traps at 8 GHz and 16 GHz across the interstage now take 2f0 and 4f0 down. They cost about 2.3 dB of 6f0.

**The ideal-delay reference of the quad bench stopped on 'timestep too small'.** A current-controlled source into an ideal transmission line did not converge. The reference is now a voltage-controlled source into a 20-section LC line, with rshunt and gmin set in that bench alone.

Second pair, bias and drive
---------------------------

The pair was rebuilt as two current-steering pairs with catch devices and NMOS sources, the bias DAC as NMOS sinks at ``vddl`` that move ``vbias`` against a ``vref`` leg of the same make, and the core bench as one transient that steps through all 32 codes (4 ns a code, 6f0 read over the last 2 ns of each). Figures below are from that bench at 0 dBm unless named otherwise, with the quad extracted from the point where it was drawn.

**Binary sinks drawn by width were not binary.** Sinks of 0.5, 1, 2, 4 and 8 um at equal length gave steps of 4.1 to 14.8 mV (``dac`` at tt, ratio 3.6), because the narrow devices carry less than their share. Every sink is now a number of copies of one 1 um by 1 um unit (ratio 1.05).

**The first code sweep read the codes out of order.** The counter's bit k first rose after 2^k - 1 slots instead of 2^k, so each slot held some other code and the sweep looked smooth for the wrong reason. The bench now saves the counter's inputs, and the delays are 2^k slots.

**At -6 dBm the sweep had two maxima.** With the first balun (0.43 V peak a base at 0 dBm) the pair's edges at -6 dBm are soft, and 6f0 at the load dipped by 1.4 dB at the code where 3f0 peaks (tt, maxima at codes 5 and 21). Sweeps at -3 and -4.5 dBm had one maximum. The balun's secondary went from 6.7 to 13.4 nH with its termination doubled to 900 ohm, so it delivers about 3 dB more, and the antiparallel diodes across the bases hold the drive near 0.47 V a base from 0 dBm up. The -6 dBm sweep then has one maximum at code 13. The price is a flatter maximum, about 0.005 to 0.02 dB one code away from the optimum.

**The quad switched 13 degrees early.** The steering pair's current has sharper edges than the first cut's, and the steering crossed zero 13 to 14 degrees before a quarter period (extracted quad, tt). The secondary's inductance moved it by under 4 degrees over 4 to 7.4 nH. A series poly resistor of about 90 ohm between each secondary and its C_b now delays the steering into the quad's base load (about 9 degrees per 100 ohm); with the secondary at 12 nH the error is under 1.2 degrees at every corner.

**6f0 at slow_hot is 8 dB under tt.** A fixed-code run (code 15) split the loss at slow_hot (-9.3 dBm against -1.0 dBm at tt) as follows: the pair's current is 20% lower (2 dB, its reference follows the supply and the rppd corner), the quad converts 3f0 to 6f0 2.9 dB worse (its steering is 30% lower and Vt 19% higher), the interstage sits 1.1 dB off tune and the output stage and tank lose 2.4 dB. Runs with one corner parameter at a time at 27 C put 3.7 dB on the HBT corner alone, 1.6 dB on the MIM corner, 2.7 dB on the temperature and 0.7 dB on the low supply. A stronger steering (secondary at 12 nH) and a lighter load on the interstage (1 kohm across the cascode's bases instead of 590 ohm) gained 1 to 3 dB at every corner but widened the band-edge loss at the cap corners to 4.0 to 4.4 dB. 30% more pair current gained about 1 dB more. This is open.

**The drawn output stage cost 3.5 dB at tt, and 4f0 reached 15 dBc at the load.** With the pair, the quad and the output stage all extracted, the chain at tt gave -4.65 dBm of 6f0 and a worst harmonic of 15.0 dBc (4f0), against -1.0 dBm in the fixed-code run with the schematic stage. The 1 kohm across the cascode's bases loaded the interstage for the band edges. Without it (fixed-code run, schematic stage) 6f0 rises by 1.6 dB at tt and 1.0 dB at slow_hot, and 4f0 at the load falls from -19.8 to -21.6 dBc at tt. The resistor was removed, and the band-edge loss at the cap corners now exceeds the 3.5 dB budget; the locked rows at 24 GHz come first. At slow_hot 4f0 still reaches the load at -13.3 dBc, because the quad leaves 4f0 only 6.8 dB under 6f0 there and the 16 GHz trap sits off tune.

**Probes of the pair's units vanished on the extracted netlist.** The chain first read each pair unit's collector current from its device (``@q...[ic]``). The extraction renumbers the units, ngspice then had no such vector, and a missing vector in the save list voided the whole record after ten CPU minutes. The quadrature model's windings now carry their dc resistance (0.5 ohm), and the chain reads the pair's current from the drop across it. A unit's mean current is then bounded by half of its side's current, which is the figure the row holds.

**The drawn output stage tilted the band.** With the 1 kohm across the cascode's bases removed, the output (cascode bench, extracted stage, tt) was 3.1 dB up at 22 GHz and 5.0 dB down at 26 GHz against 24 GHz. A 6% smaller output tank capacitor and a smaller interstage capacitor (2.2 um instead of 2.65 um) moved the peak back to 24 GHz at tt (22 GHz level with 24 GHz) and raised 6f0 at 24 GHz by 1.7 dB, but the 26 GHz edge stays 5 dB down and fast_cold now compresses by 1.35 dB.

Output stage, balun and detector
--------------------------------

**The balun's match was built for the wrong load.** Matched for an assumed 100 ohm and 150 fF per base, the balun gave 1.3 dB return loss on the real pair, whose large-signal input at 0 dBm is about 4 kohm in parallel with 23 fF differential. A lossless match to that would put about 2.8 V on the bases. The secondary is now terminated by 450 ohm split at the centre tap, which gives about 30 dB return loss with 0.86 V peak differential at the bases.

**Skewing the shunt capacitance moved amplitude, not phase.** A capacitive common-mode current drops an in-phase voltage across the half-winding, so the amplitude error drifted to 0.09 dB over corners. The phase knob now skews the resistive termination, and the interwinding capacitance was cut from 40 to 15 fF, which keeps the amplitude error under 0.031 dB at every corner.

**Cc does not balance this lumped balun.** The compensation of the reference paper ("A Compact 238-278-GHz Frequency Sextupler Based on a Single Bootstrapped Gilbert Cell", Section III.B) acts on a distributed interwinding path that the lumped model has only once. Cc is sized for the best match, and the residual imbalance is nulled by offsets in the model. The electromagnetic balun model should revisit it.

**The first cascode had 6 dB of gain at 24 GHz.** Nx=4 at 2 mA per emitter runs past peak fT. Nx=8 at about 1 mA per emitter with 1.6 ohm degeneration gives 11 dB.

**Cascode current spread from 12.8 to 24.4 mA over corners.** The base-current drop in the 1 kohm feeds was not copied in the mirror's reference, and its emitter resistor was not a scaled copy. An eight-times base resistor and a same-length rsil at one eighth the width hold the mirror ratio at 8.0 to 9.0.

**The detector's bleed was in triode.** At vdet 0.11 V the bleed NMOS gave 0.23 mA instead of 0.5 mA and left 1.45 V across the followers. A low-overdrive mirror and a resized collector divider give 1.18 to 1.23 V.

**The second cascode.** The first cascode sat 0.4 dB under its square-wave limit at its output level, which flattened the maximum the detector sees. The second carries about 10 mA a side from one bias branch and is judged by the ``cascode`` bench: interstage, cascode, output tank, 100 ohm load and the detector, driven by a current into the interstage that stands for the quad's collectors (6f0 plus 2f0, 4f0 and 8f0 at the ladder's levels of +14, -4 and -9 dBc). The nominal drive is 0.52 mA of 6f0 per collector. The bench matches the core bench's h6 of -9.2 dBV (tt) at 0.73 mA with the first cut's interstage and cascode, and the new pair gives 3 dB less. Schematic figures from ``signoff sim signoff/borsix.toml cascode --corner CORNER --samples 0``:

.. list-table::
   :header-rows: 1

   * - corner
     - current per side (mA)
     - bias (mA)
     - 6f0 at the load (dBm)
     - compression (dB)
     - compression 3 dB above (dB)
     - 22 and 26 GHz loss (dB)
     - peak Vce (V)
     - mean Vce (V)
     - worst harmonic at the load (dBc)
   * - tt
     - 10.5
     - 0.99
     - +2.4
     - 0.25
     - 0.56
     - 2.67
     - 1.67
     - 1.04 to 1.40
     - 21.1 (8f0)
   * - slow_cold
     - 8.5
     - 0.81
     - +0.8
     - 0.29
     - 0.66
     - 3.47
     - 1.62
     - 0.92 to 1.40
     - 22.2 (8f0)
   * - slow_hot
     - 7.8
     - 0.87
     - -1.3
     - 0.26
     - 0.57
     - 3.48
     - 1.52
     - 0.98 to 1.34
     - 21.8 (8f0)
   * - fast_cold
     - 14.1
     - 1.14
     - +4.9
     - 0.24
     - 0.54
     - 3.44
     - 1.83
     - 1.09 to 1.45
     - 18.8 (8f0)

The harmonics in the last column follow from the ladder's drive levels, not from a real quad. One run of the bench takes about 9 CPU seconds at tt, most of it reading the models.

**The mirror's Vbe offset doubled the reference's spread.** A separate 0.55 mA reference on an Nx=1 device mirrored into Q7 at 1.7 mA per emitter left about 60 mV between the two Vbe, so Q7's current moved 1.75 times as much as the reference current, which follows the supply and the rppd corner. It spread from 7.4 mA (slow_hot) to 14.0 mA (fast_cold) around 10.2 mA. One branch of about 1 mA now feeds the mirror and the cascode bases, and Q7 went to Nx=8 at 1.3 mA per emitter, which cuts the offset to about 20 mV. The spread is 7.8 to 14.1 mA. At the typical process and supply Q7's current holds within 3% from -40 to 85 C (10.9, 10.5 and 10.2 mA, operating point). What remains is the reference current itself, about plus and minus 20% over supply and rppd. The same branch holds the cascode bases about 360 ohm from ac ground at dc, against 1 kohm in the first cut.

**2f0 at the cascode's bases cost 0.2 dB of compression.** With the interstage loose enough for the band edges, 2f0 reached the bases only about 7 dB under 6f0 and added to the collector current's swing. At tt the bench gave 0.52 dB of compression at +2.0 dBm, and 0.31 dB with 2f0 left out of the drive. A series trap at 8 GHz across the interstage took it to 0.25 dB.

**The tanks move 4% with the MIM corner.** The output tank is tuned almost wholly by cap_cmim, so it sits about 4% low at the slow corners and high at fast_cold. With the interstage at a loaded Q of 4.5 and the output tank at 2.75, the loss at 22 or 26 GHz reached 4.3 to 4.4 dB at the slow corners against 2.9 dB at tt. The interstage is now loaded by a 590 ohm resistor across the cascode's bases, which carries no dc, and the output tank's inductor went from 200 to 250 pH, for a loaded Q near 2.3. Both are centred a little under 24 GHz at tt, which balances the slow corners against fast_cold at 3.44 to 3.48 dB. That margin is thin.

**A loose interstage let 4f0 through.** With only the 2f0 trap, the interstage took about 10 dB off 4f0. At the ladder's drive levels 4f0 reached the load at 18.3 dBc at slow_hot. With the first cut's pair and quad in the core bench (tt, load harmonics printed by a copy of the deck), h4 was -10.4 dBc at the cascode input and -17.8 dBc at the load, because that quad leaves 4f0 near the level of 6f0 rather than at the ladder's -4 dBc. A 16 GHz trap beside the 8 GHz one now carries most of the tank's inductance at 24 GHz, and the centre-tapped feed is close to a choke (6 nH differential). A linear model of the interstage found this arrangement, which gives the same loaded Q with about 10 dB more 4f0 rejection for about 0.1 dB more loss at the band edges in the bench. f0 and 3f0 rise by 10 to 13 dB at the interstage, which the quad's -25 dBc and the output tank absorb.

**A loose choke let the quad's collectors swing in common mode.** The first choke (2.14 nH halves, coupling 0.4) left 1.3 nH of common-mode inductance on each collector. The pair's full-wave current then swung the quad's collectors at 2f0, and the core bench's quarter-period error went from 0.6 to 15 degrees (tt). The halves are now coupled at 0.8, which keeps 6 nH differential and leaves 0.33 nH common mode, about as much as the first cut had. Note that the cascode bench drives the interstage differentially only, so it cannot see this, and the core bench must be run after every change of the interstage.

**8f0 misses at fast_cold.** At the ladder's -9 dBc, 8f0 reaches the load at 18.8 dBc at fast_cold, where both tanks sit high, against 20 dBc. A 32 GHz trap would cost band-edge loss that the slow corners no longer have. The first cut's quad leaves 8f0 far lower (core bench at tt with extra prints of the load harmonics: -26.5 dBc), so this waits for the new quad's figure.

**The loose interstage costs the core rows at the slow corners.** The first cut's interstage had a loaded Q near 12 and lost about 7 dB at 22 GHz with the new cascode. The new one gives up some of its rejection for the band edges. In the core bench, with the first cut's pair held at its fixed bias, the harmonics at the cascode input compare as follows (dBc):

.. list-table::
   :header-rows: 1

   * - corner
     - interstage
     - 2f0
     - 4f0
     - 8f0
   * - tt
     - new
     - -9.7
     - -21.4
     - -23.6
   * - slow_cold
     - new
     - -10.0
     - -11.1
     - -16.3
   * - slow_hot
     - new
     - -4.5
     - -10.4
     - -17.0
   * - slow_hot
     - first cut (with its own cascode and tank)
     - -8.9
     - -15.4
     - -22.6

At slow_hot that pair gives only -20 dBV of 6f0 at the cascode input, so every ratio there is large. A stronger 2f0 trap (2 nH) takes 4 dB more off 2f0 but raises the interstage's loaded Q to 4.2, which the band edges at the slow corners cannot afford. This stays open until the new pair's bias follows the corner.

Bias loop
---------

**The DAC's fixed branch was left open.** Code 0 gave 0 V and the step ratio read 87. The fixed branch now ties to vbias.

**The replica ran above BVceo.** A Vbe-multiplier lift put 1.58 V across the replica at code 31. It is now a diode-connected Nx=2 device, which leaves a self-heating residual of at most 0.05 code after an 8-code jump. An Nx=1 replica lifted to the pair's Vce had overcompensated by 0.15 code.

**Level-shifter edges glitched the code.** The unbuffered shifter took 1.1 ns to turn a bit off. hv inverters now drive the switch gates.

**The latch's reset edge kicked the held reading.** The reset edge drove the floating A hold to -0.40 V through the input pair's gate. The latch now evaluates only while sel_b is high and the clock is low, and the delay gate's output is gated with the clock to remove a 0.35 ns false evaluation after each rising edge.

**A clocked or current-source tail coupled one hold into the other.** A clocked tail lifted both holds by 0.3 V at the strobe, and a current-source tail let 25% of switch B's charge land on the held A reading. The input pair's sources now sit on vddl. The price is little gain ahead of the latch, so the latch's own mismatch sets the offset (0.3 to 12 mV over 8 samples). A preamplifier with a gain near 10 is the planned fix.

**The output SR latch gave hysteresis.** Its load depended on its state, which favoured the previous decision by more than 5 mV. Equal inverters now isolate the StrongARM from a NAND latch.

**The latch set the comparator's offset.** With the input pair's sources on ``vddl`` and no tail, the StrongARM gave 0.3 to 12 mV of offset over 8 mismatch samples (``comparator`` at tt), because the pair gave little gain ahead of the latch's own mismatch. A PMOS preamplifier (gain about 6 at tt) now drives the latch through coupling capacitors whose far ends are shorted while ``sel_a`` is high. Both holds track the same reading then (switch B closes with ``sel_a`` or the clock), so the capacitors store the preamplifier's offset, and the short opens on the edge that opens A. Half-size dummy switches on the complementary gates take up each switch's charge. The preamplifier sits between the holds and the latch, so the latch's current-source tail no longer couples into the holds as it did in the first cut. The iterations that led here were run in scratch decks outside the project, and their figures are not recorded.

**The comparator decided against its own readings in the chain.** The chain at slow_hot went from code 24 to 28 although the reading at 25 lay 0.84 mV under the one at 24, and the model bench found the same wrong first step at tt and fast_cold. The comparator bench never saw it, because it holds ``sel_a`` high for 20 ns before the decision that it judges. In the chain the latch resets 2 ns after ``sel_a`` rises, and that edge kicks the preamplifier's outputs through the coupling capacitors. With 0.6 pF of coupling against the 12 kohm loads the kick decayed with about 8 ns, so at the edge that opens A the preamplifier's output still moved by 13 to 40 mV, and it went on moving while B was held. That drift, not the 0.7 mV between the readings, set the decision (``v(xdut.xcomparator.pre_a)`` and ``pre_b`` saved in a chain run at slow_hot). The coupling capacitors are now 10 um squares (0.15 pF), which settle with about 2 ns, and the short across their far ends is 2 um wide, because at slow_hot the 0.5 um device barely turned on at 0.45 V. At slow_cold the chain (then at 1.25 ps steps) settled at code 17 instead of 31, and 6f0 rose from -9.2 to -5.1 dBm. The latch now sees a larger share of its own mismatch: the offset over the 8 samples at tt went from 0.03 to 0.86 mV to 0.05 to 1.40 mV, against 1.5 mV.

**The search followed the comparator's offset at slow_hot.** Near the optimum at slow_hot the detector moved 0.35 mV a code and the comparator's residual offset, in the search's own timing, spread by about 1 mV over mismatch samples. At 26 GHz all eight fixed-seed samples settled at code 1 or 31 and lost 1.4 to 7.3 dB against code 16 (``signoff sim signoff/borsix.toml chain --corner slow_hot --samples 8 --at fin=4.333333e9`` on commit 8e4301f), while the nominal sample held code 16. The chain had run mismatch only at tt, and the comparator bench judged one decision after 20 ns of ``sel_a``, so neither showed it. The row ``search_mismatch_band`` now runs the chain at slow_hot over 8 samples at 26 GHz, and ``make band_mismatch`` runs them at 22, 24 and 26 GHz (Chain bench). The same samples at 24 GHz ran in the clean-clone run of commit 3686952 and read +0.47 to +1.47 dBm. That row was then dropped from CI, because its 8 chain runs took the whole run to 203 CPU minutes against 180. The fix has three parts, each below: the comparator reads differences only, so the detector could take the whole swing its followers allow (Detector window), an input filter, and a four-stage preamplifier.

**The holds now sit between vdet and the comparator.** An NMOS switch at ``vddl`` passes only 0.15 to 0.35 V, and that window was what quartered the detector's swing. Each hold capacitor now runs from vdet to a node that its switch ties to ground while the reading is taken. Once both switches are open the two nodes follow vdet together, so only the difference of the readings reaches the preamplifier, every switch opens at ground whatever vdet does, and the charge it injects no longer follows vdet. The first stage's inputs sit at ground, which leaves its drains 0.2 V and a gain near 2.3. The half-size dummy on A was trimmed to 0.6 um, which puts the nominal offset at -0.24 to -0.05 mV over the corners, slow_hot nearest zero.

**The switches stored the detector's ripple.** A hold node follows vdet through its capacitor, so it carries the detector's 48 GHz sawtooth, about 20 mV peak to peak at slow_hot, and a switch that opens on its slope keeps a share of it. In a chain run at slow_hot with the comparator's nodes saved, A's pedestal read +0.44 mV against -0.05 mV on the quiet stand-in of the comparator bench. 600 ohm into 0.5 pF ahead of the holds takes the ripple down about 90 times and still settles an 8-code jump within the 10 ns of a first reading.

**The latch's own offset passed three stages.** With three preamplifier stages (about 16 from the holds to the latch) two of the eight 26 GHz samples still went up against readings up to 1.4 mV lower and settled at code 31. In one of them the latch's inputs sat 7 mV towards A at the strobe, and it decided B. A scratch bench of the latch alone, its inputs driven through the coupling capacitors, read 5.4 mV rms over 8 samples at tt referred to the last stage's output. Larger input, cross-coupled or reset devices left that within 10% and a four times larger tail doubled it, so a fourth stage was added instead. Over 8 samples in the search's timing the offset is now -0.38 to +0.05 mV at every corner (``signoff sim signoff/borsix.toml comparator --corner CORNER --samples 8``), against 0.38 to 1.44 mV for the old comparator at tt on the same bench.

**The bench's stand-in held the last step's reading.** With the holds, the filter and the 1.5 kohm stand-in of the old detector, the bench's vdet settled with 2.7 ns, and a 10 mV difference in the step before the judged one moved the offset by 0.5 mV either way. The detector's own output resistance at slow_hot's level is 230 ohm (a 20 uA step into vdet in a scratch copy of the peak bench), and with a 250 ohm stand-in the same history moves the offset by 0.02 mV. The bench now runs a step whose readings differ by 10 mV before the step it judges.

In the comparator bench both switches are open at time zero, because the reset idles with ``sel_a`` low and the clock starts low, so the hold nodes float and ngspice reaches its operating point only through its transient fallback (signoff notes it). The first ``sel_a`` ties both nodes to ground 20 ns before the judged step.

The holds' thermal noise is not in any transient run. kT/C on each 0.5 pF hold is 0.10 mV rms at 85 C, 0.14 mV on the difference of two readings, which is of the order of the offsets above.

**Larger code steps broke two rows.** The first comparison lies between codes 16 and 17, one and a half codes from the optimum. At 5.7 mV a code the core's 6f0 curvature is 0.023 dB a code squared at tt and 0.012 at slow_cold, so those two readings differ by about 0.07 dB, 2 mV at the detector's design slope but only 0.3 mV at slow_hot, where 6f0 sits 10 dB under the detector's window. While the comparator still drifted (the note above), the search missed the model's optimum by 2 to 17 codes, and larger steps looked necessary. We tried a reference resistor of 42 um instead of 60 um, with the vbias leg's top resistor at 10 um instead of 11 um to keep the optimum at code 15 (clean-clone run of commit 35f862c). The step became 7.6 to 8.1 mV at tt, and the search settled within one code of the model's optimum at every corner. But the step follows the corner the wrong way, 9.1 to 9.7 mV at fast_cold against 5.9 to 6.2 mV at slow_hot, so at fast_cold the code range reached past both nulls of the 6f0 law and the core sweep showed three maxima (row ``core_maxima``), and at tt the bias residual 10 ns after an 8-code jump rose to 0.125 code (row ``bias_settling``, 0.1). Both rows had been met, so the DAC went back to 60 um and 11 um. With the settled comparator the 5.7 mV steps land within one code of the model's optimum too: the model bench gave 0 codes at tt and slow_cold and 1 at slow_hot and fast_cold (``signoff sim signoff/borsix.toml model --corner C`` on commit 42c9a84). The margin at slow_hot is small, because a 0.3 mV difference is below the comparator's 0.5 mV design resolution. A step that holds within about 20% over the corners, near 7 mV, would give the search its margin without the extra maxima. The reference current follows vdd less a Vgs over the reference resistor, so a reference that takes out the supply and the NMOS threshold is the next step.

**The detector's slope took 6f0's curvature at slow_cold under its row.** With the detector at 0.64 of the output swing, ``core_curvature`` at slow_cold read 0.008993 dB a code squared against at least 0.009, where the old detector had read 0.009009 (``signoff sim signoff/borsix.toml core --corner slow_cold``). The detector's coupling, base feeds, hold, bleed and replica drop, and the output tank's capacitor, moved it by 0.00002 at most. The curvature per code goes with the square of the code step, so the DAC's reference resistor went from 60 to 59 um, and slow_cold reads 0.009315. The first try of 59 um had taken ``bias_settling`` at tt from 0.040 to 0.100 code, against 0.1, and 59.5 um to 0.129. That bench read 3f0 with 5 ps steps, and at tt its final 3f0 lay 0.6% under a 1 ps run, which is about the row's whole limit. At 2 ps 3f0 reads within 0.15% of 1 ps, and the residual at tt reads 0.062 code at 60 um and at 59 um (0.0616 and 0.0619 at 1 ps), so the 0.100 was the step's error, not the DAC's. The bench now steps at 2 ps. Runs: the bias_step bench's tt deck rerun by hand at 5, 2 and 1 ps with each resistor.

**The 1.25 ps chain stopped at slow_hot.** At the clock edge at 65 ns ngspice cut the step to zero on a quad collector (``Timestep too small``), with KLU, with abstol 1e-10 and with the default solver alike. With 100 Mohm from every node to ground (``rshunt``) the same run passed 65 ns and stopped at 95 ns instead, and neither gmin 1e-11 nor a Newton limit of 50 moved that point. KLU also stopped the slow_cold run at 95 ns. A 2 ps ceiling with the shunts ran through at slow_hot, as 2 ps had in every run of the last three clean-clone runs, so the chain keeps 2 ps, the default solver and the shunts, which move 6f0 by 0.002 dB. The cause at 1.25 ps is not traced, and the 0.25 dB that 2 ps costs stands in ``signoff/pending``.

**The chain spent its fine steps where nothing was measured.** Only two windows of the chain are read, 9 to 13 ns before the search and 4 to 8 ns after ``done``, yet the whole 124 ns ran at 2 ps, and that step still read 6f0 0.25 dB low. ngspice has no step ceiling that changes with time, and a source with breakpoints would force first-order steps at every one of them. The deck now holds the step near 0.9 ps over the windows by the truncation error of two 1 pF capacitors driven by 100 GHz sources in quadrature, switched on 1 ns before the first window and 3 ns before the second, on nodes of their own. Between the windows the ceiling is 4 ps. In a 19 ns run at tt with the step held this way at 0.85 ps (median) over the window, 6f0 read -1.879 dBm, between a 0.5 ps gear run (-1.909) and a 0.25 ps one (-1.841); at 1.24 ps it read -1.961. The measurement code refuses a record whose median step over a window exceeds 1 ps.

The first runs of it left the windows at 4 ps, as their step medians showed: with a conditional written inside braces on the behavioural source (``v={lo > 0.5 ? 1 : 0}*...``) the whole expression read 1 at every time in a small test deck, whatever followed it. The switch is now a ``.param`` times unit steps of ``time``.

Letting the search's step grow needs trtol above the 1 that XSPICE imposes. At ``xtrtol`` 7 (search at 4 ps, windows at 1.24 ps) a tt run took 263 CPU seconds instead of 365 at 2 ps, but the 26 GHz run at slow_hot stopped at 35 ns (``Timestep too small`` on a pair unit at a clock edge), with and without KLU, with gmin 1e-11, a Newton limit of 40, gear, or thresholds of 0.4 and 0.6 vddl on the logic's input bridge, and a 2 ps ceiling at ``xtrtol`` 7 stopped the same run at 20 ns. With the step pinned at 4 ps, vntol 1e-5, reltol 1e-4 and no node shunts all reached 35 ns on the same 8817 steps and stopped there, and xmu 0.45 stopped at 14 ns, while ``xtrtol`` 4 or 5, or a 3.5 ps ceiling, passed 40 ns. The stop depends on where the steps fall against the clock's breakpoint rather than on a tolerance, and its cause is not traced. ngspice cannot restart the co-simulated logic within one deck (a second ``tran`` after ``reset`` found no ports on the co-simulator), so a retry is no way out. At ``xtrtol`` 3 the search steps at 3.3 ps (median), and 16 runs passed, eight with the windows at 0.9 ps and eight at 1.2 ps: the four corners twice, 22 GHz at slow_cold, slow_hot and fast_cold, 26 GHz at slow_hot and fast_cold, and two mismatch samples. They settled the codes of the last clean-clone run's 2 ps chains, but for 15 instead of 17 at fast_cold and 22 GHz and 10 instead of 11 for mismatch sample 2, where 6f0 is flat over those codes. Where the code was the same, 6f0 read 0.2 to 0.3 dB higher. In the clean-clone run of commit f638722 the same settings settled at 13 instead of 14 at slow_cold, one code from the model's optimum, so at slow_cold the last comparisons are as close as the difference that two patterns of steps make.

The first clean-clone run with windows at 1.2 ps (commit f638722) then read spurs of -45 dBc at tt against -67 before. The spur energy lay one bin either side of 6f0: 6f0 stepped by 0.06 dB inside the second window, at the clock's falling edge at 120 ns, most likely because the change of step at 116 ns had left trapezoidal ringing that the first-order step at the clock's breakpoint damped. Breakpoints of the deck's own, 0.5 and 1 ns after the two switch-ons (``vbrk``), damp it before the windows: with it and the windows at 0.9 ps, 6f0 held within 0.003 dB over the second window at tt and the spurs read -70 dBc. The chain then costs about what it did at 2 ps: the model bench's own chain runs took 370, 424, 332 and 512 CPU seconds at tt, slow_cold, slow_hot and fast_cold in the clean-clone run of commit 1421e1e, against 374, 449, 358 and 515 in that of commit 6234c56 and 361, 510, 358 and 534 in that of commit 2e77e19, on the same circuits. The fine windows take what the coarse search saves, and the gain is 6f0 within 0.05 dB of the fine runs instead of 0.25 dB under them, with the spurs at -68 dBc at every corner.

**fast_cold costs more Newton iterations, not more per iteration.** Over the whole chain at 2 ps (KLU, abstol 1e-10, ``xtrtol`` 7, eight runs sharing the machine) a step took 3.4 Newton iterations at tt, 3.1 at slow_hot, 4.1 at slow_cold and 4.8 at fast_cold, at 1.74 to 1.77 ms an iteration at every corner. The cold corners most likely need more iterations because the junctions' thermal voltage is 22% smaller, so the same swing of the 24 GHz output crosses more of the HBT's exponential in one step and meets its voltage limiting more often; fast_cold adds the largest swing, 6f0 there being 8 dB over tt. The CPU time of a run also depends on the load: the first 19 ns of the tt chain took 57 CPU seconds alone (under ``perf``) and 74 beside six other runs on this 8-core machine.

Layout
------

The quad is the first drawn cell (``layout/core.py``, ``signoff/quad.toml``). Its figures come from ``signoff extract signoff/quad.toml quad`` on each version of the layout, and the core figures from ``signoff sim signoff/borsix.toml core --corner tt``, once on the schematic and once on the extracted quad.

**The two outputs saw different wiring.** In the first arrangement each output kept the same collector track in both rows and had one Metal4 riser, outp on the left and outn on the right. Because outp's units are the outer columns, its tracks ran the full width, and it had 4.9 fF to vss against 2.9 fF on outn. Each output now takes the inner track of one row and the outer track of the other, with a riser at each end, which gives 5.04 and 5.06 fF. That doubled the length over which the two outputs run side by side, and their coupling rose from 3.1 to 8.1 fF at 0.5 um spacing. With 1.5 um between the tracks and between the risers it is 3.7 fF.

**The base tracks coupled 2.6 fF.** The qbp and qbn tracks between the rows were 0.5 um apart. At 1.4 um the coupling is 1.6 fF.

**C_b's bottom plate loads the bases.** The extraction gives 11 fF from each quad base to vss, where the schematic estimated 3 fF. About 7.5 fF of it is the Metal5 plate of the 26 um C_b over the substrate. On the extracted quad, 6f0 at the cascode input fell from -10.1 to -13.8 dBV at tt. A schematic run with only these base capacitances added lost 2.8 dB, and one with only the collector-side capacitances gained 0.2 dB, so the loss comes through the quadrature network's secondaries, whose inductance was trimmed against the schematic's base load. Turning C_b over moves the same plate to bp and changed nothing (-13.0 dBV). Retrimming lsec from 7.4 to 6.2 nH took back 1.2 dB and brought the quarter-period error from 2.4 to 0.7 degrees. We leave the trim until the pair is drawn, because the pair's collectors load the same network.

The pair is the second drawn cell (``signoff/thg_pair.toml``, picture in ``doc/layout_thg_pair.png``). Its twelve npn13G2 units stand in one row: a dummy, side p's signal and catch units as ABBA, the two clamp diodes at the middle, side n's units as ABBA, and a second dummy. Side n is the mirror image of side p with cp and cn exchanged, so the differential axis runs down the middle of the cell. The collector tracks lie above the row and cross at the middle, so each collector takes the inner track on one side and the outer track on the other. The base tracks lie below (inp on the left, inn on the right, vref across). Each side's source (four 50 um fingers) sits under its own emitter rail, with its rsil strip below it and the vss bus at the bottom. A substrate tie runs up each source's outer side from the vss bus, 1 um clear of its active area, so that no part of the source is more than 5 um from a tie (LU.b allows 20 um). Three Metal4 risers come down to its drain bus, which is widened to reach them. The centre-tap capacitor fills the space between the two sources and has its bottom plate on vss, and R_B sits under it beside the stack that takes ct up to the top plate. Each clamp diode's collector plate on Metal2 stands 0.24 um above its emitter pad's Metal2, the spacing that M2.e asks between lines over 0.39 um wide. The kit's nmos PCell leaves every gate finger unconnected, so the script draws a poly bar with contacts below the fingers. The two HBT dummies have every terminal on vss. LVS drops them, but the extracted netlist keeps them as two npn13G2 instances, so every bench simulates them.

The pair's figures come from ``signoff run signoff/thg_pair.toml`` (extracted) and ``signoff sim signoff/thg_pair.toml pair_cell --corner CORNER --schematic``. The bench drives each base with 0.5 V peak from 100 ohm on top of ct, holds vref and vlim at the DAC's typical levels (1.16 and 0.50 V) through resistors, and holds both collectors at 1.4 V. The clamp limits the drive to 0.42 to 0.45 V peak a base.

=========  ==================  ==================
corner     3f0, schematic      3f0, extracted
=========  ==================  ==================
tt         2.788 mA            2.777 mA
slow_cold  1.903 mA            1.887 mA
slow_hot   2.045 mA            2.042 mA
fast_cold  3.918 mA            3.898 mA
=========  ==================  ==================

The extraction in the clean-clone run of commit 28fa112 gives 136 fF of wiring in all. Each collector has 3.8 fF to vss and 2.7 fF to the other, each base 2.2 to 2.3 fF to vss and 2.8 fF to the other, and each emitter node 6.0 fF to vss, 11.4 fF to its source node and 4.9 fF to vlim. The two sides agree within 0.15 fF.

**The pair broke two of the kit's rules that its deck passed.** Each clamp diode's Metal2 collector plate stood 0.21 um above its emitter pad's Metal2, over a run of 1.75 um, and both are wider than 0.39 um, where M2.e asks 0.24 um. The sources' 50 um fingers had ties only at the vss bus below them, so their upper 36 um lay more than LU.b's 20 um from a tie. The kit's KLayout deck, as signoff runs it and also in flat mode, reported neither: its LU.b flags only a transistor that no tie reaches at all, and why its M2.e passed 0.21 um was not traced. A check run outside this repository found both. The plates now start 0.24 um above the pads, and a ptap1 strip runs up each source's outer side (see above). The wiring went from 135.5 to 135.9 fF, and in the chain the fast_cold search moved from code 23 to code 18, on a flat top (clean-clone runs of commits 72c0bce and 28fa112).

**Interleaved drain and source fingers coupled the emitter node to the source node.** In the first version every drain and source stripe had a Metal2 finger over its whole length, which gave 26.9 fF between ep and sp. Each Metal2 finger now covers only its own half of the stripe, with its vias there, and the coupling is 11.6 fF (11.4 fF with the present 50 um fingers).

**The extracted sources cost simulation time.** Magic extracts every gate finger as a device of its own, so the two 20-finger sources (10 um fingers) became 40 PSP instances, and the two one-finger NMOS dummies stayed in the netlist as well. Each instance costs about 10 us a Newton iteration in the core bench's 140 ns run at 2 ps steps, and the bench (``signoff sim signoff/borsix.toml core --corner tt --at pin=0``) took 238 s of CPU with the extracted pair against 160 s with its schematic. The sources now have four 50 um fingers each, with the same 200 um width and 0.5 um length, and the NMOS dummies are gone. DRC does not need them, and with 50 um fingers the outer ends matter little next to the two sources' matching to each other. The extracted pair holds 8 MOS instances instead of 42, and the core bench holds 32 instead of 66. Two back-to-back runs on the same machine gave these figures:

=========================  =====================  ====================
core bench at tt, 0 dBm    20 fingers a source    4 fingers a source
=========================  =====================  ====================
CPU time                   255 s                  188 s
optimum code               15                     15
6f0 at the optimum         -1.40 dBm              -1.41 dBm
quarter-period error       0.20 deg               0.25 deg
pair current               8.45 mA                8.44 mA
=========================  =====================  ====================

The pair's cell grew from 2931 to 5641 um^2 (bounding box), because the sources are now 50 um tall. Most of the added area is empty space beside the sources.

**Wider fingers broke the vlim mirror.** PSP gives a 50 um finger about 30% more current than five 10 um fingers at the same gate voltage near threshold (7.44 against 5.63 mA for 200 um at 0.545 V and 0.6 V drain, tt). The DAC's reference for vlim was one 10 um finger, so the redrawn sources would have run a third hot. The reference is now one 50 um finger, 1:4 against each side's source, and its rppd and rsil are five in parallel. The rppd went from 33 to 34.2 um to make up for the lower vlim, which holds each source's current within 0.5% of its old value at all four corners. vlim at tt fell from 0.545 to 0.50 V. The reference leg now draws 1.13 mA instead of 0.23 mA from vdd, which costs 2.3 mW at 2.5 V.

**The pair's wiring moved the core's figures at tt.** On the same core bench, the 6f0 output power at the optimum code fell from 2.42 to 2.01 dBm, and the quarter-period error rose from 13.7 to 14.6 degrees. The optimum stayed at code 14. The collector wiring loads the quadrature network, whose retrim is still open.
The output stage is the second drawn cell (``signoff/cascode_out.toml``). Its wiring figures come from ``signoff extract signoff/cascode_out.toml cascode_out``, and the stage's figures from ``signoff sim signoff/borsix.toml cascode --corner X --samples 0``, with ``--schematic`` for the schematic. Each transconductor unit has its own eighth of the degeneration strip (w=9.375 um, l=1 um, turned on its side under the unit), so the units ballast each other and LVS compares them one by one. The eight strips in parallel equal the single 75 um strip.

**The decoupling capacitors' top plates were left open.** The TopMetal1 bridges from the vcas riser and the vbb bus overlapped the plates by 0.06 um, which gave a TopMetal1 notch error and two unmatched nets in LVS. The bridges now run 1.5 um into the plates.

**A base track laid on the base bar left a stub too small for DRC.** Moving the inner base track onto the bar left the upper rows' Metal2 straps 0.13 um long (M2.d, M2.c1, V2.c1). The track now sits 0.15 um clear of the bar, 2.1 um from the outer track.

**The drawn bases miss the band at the slow corners.** Each base net has 11.7 to 12.0 fF to vss, 2.0 fF to the other base and 5.6 to 5.7 fF to the emitter straps, most of it where the straps pass under the base tracks. The schematic estimated 3 fF on each base and 5 fF on each input. The largest parts are the two Metal3 base tracks of each half, about 100 um of track for each base, the 16 um capacitor's Metal5 bottom plate (about 4 fF by the kit's area and fringe values) and the 32 um Metal4 riser that joins the halves. With 1.4 um between the base tracks they coupled 2.97 fF, and at 2.1 um they couple 2.04 fF. We checked which nets matter by adding capacitors to the schematic at tt. The 26 GHz edge went from -2.01 dB to -2.65 dB with 10 fF on each base and to -2.43 dB with 3 fF between the bases. It moved by 0.1 dB or less with 5 fF on each output or 20 fF on c7 and c8. The band loss is listed below for the schematic with its wire-load estimates, the split schematic without them, and the extracted stage.

================  =====  =========  ========  =========
band loss (dB)    tt     slow_cold  slow_hot  fast_cold
================  =====  =========  ========  =========
estimates         2.67   3.47       3.48      3.44
no wire loads     2.01   3.03       3.21      4.05
extracted         3.31   3.81       3.71      2.24
================  =====  =========  ========  =========

A smaller interstage tuning capacitor (ctw from 2.65 um to 1.9 um, not kept) gave 3.00, 3.70, 3.69 and 3.49 dB at the same four corners on the extracted stage, so retuning the interstage alone does not recover the band. The added capacitance raises the interstage's loaded Q, and the band no longer spans the corners' spread. The planned fix is to face the two transconductor rows across one shared pair of base tracks, as in the quad. That halves the base tracks, removes the base risers and takes the tracks away from the emitter straps. The c7 and c8 nets take the long risers instead, which costs nothing because 20 fF there does not move the band.

Quad drive as a delayed copy
----------------------------

The integrating network was replaced by a current transformer in the pair's collector paths and a lumped delay line into the quad's bases (``circuits/passives/quadrature.spice``). The figures below come from ``signoff sim signoff/borsix.toml quad`` and ``core`` at the corner named, on the extracted core, while the network was being chosen. The quad bench holds code 15 for 10 ns and reads the steering's phase at f0, 3f0 and 5f0 against a quarter-period delay of the pair's own differential current.

**The termination hid the corner spread.** The first line was swept in impedance with its rppd end fixed at 150 ohm, so every point but one was mismatched and the phase spread over the corners read smaller than it was. The end's length is now computed from ``rterm`` (17.5 ohm of heads and 64.8 ohm/um for rppd 4 um wide at tt).

**A large primary spiked the collectors.** At 1.5 nH, L di/dt at the pair's edges put 490 mV across the primary at the instant of the pair's Vbc peak at fast_cold. The primary is now 0.9 nH, with a larger secondary to keep the mutual inductance.

**5f0 ran late on a high-impedance line.** The quad's bases (about 52 fF and 1.5 kohm a side) and the secondary's winding capacitance did not fit the half-sections of a 150 ohm line. At 124 ohm the bases take the place of the last full shunt, and the line ends in a half coil.

**Dispersion put 5f0 2 ps behind 3f0.** A constant-k line with the coils' own capacitance is slower at 5f0. Coupling adjacent coils at k 0.25, as in a wound delay line, with each coil cut by 1 + 2k to hold the impedance, flattened it.

**The secondary resonates below 3f0.** The secondary's turns put tens of femtofarads across it (39 fF for 32 nH, a self-resonance near 4.5 GHz). Modelled across the winding above the line's input, it resonates with the core and lags 3f0 by tens of picoseconds. With the winding's cold end grounded, that capacitance sits at the line's input in place of the first half-section, where it adds under a picosecond.

**A matched line missed the quarter period at fast_cold.** With the line matched (124 ohm), the transformer still advanced f0 by 5.7 ps at tt and 10 ps at fast_cold, where cap_cmim is 0.9 times typical. The zero-crossing error was 3.9 degrees at tt and 8.7 at fast_cold against 3. A longer line fixed tt and fast_cold but took slow_hot's 4f0 back to -17 to -20 dBc. Ending the line in 400 ohm, about three times its impedance, pins the phase near the odd quarter-wave points, so the line's delay moves it about a third as much. The reflection raised the steering to 0.34 V at fast_cold, so the secondary went from 24 to 32 nH. The f0 advance is then 0.5 to 3.4 ps over the corners, 4f0 at the cascode input -28 to -46 dBc and the crossing error 2.7 to 3.0 degrees at the slow and fast corners with the sections at 6.12 ps (6.05 ps gave 4.0 degrees at fast_cold, 6.3 ps 4.7 at slow_cold).

**The interstage moved the quarter period.** With the interstage at 0.8 instead of 0.88 the crossing error at fast_cold rose from 2.8 to 3.5 degrees (clean-clone runs of commits 8b9a2bd and 2cff137), while slow_cold stayed at 2.9. The corners now span 6.4 degrees, so no line length holds all four under 3 degrees, and fast_cold is listed.

**The steering copy and the ideal copy.** At design time a scratch deck drove the quad's bases with an ideal quarter-period copy of the pair's current at the same fundamental (never in a committed bench). On the matched network the transistors gave 6f0 of +4.9 dBm at tt against +4.3 for the ideal copy and -5.1 against -6.1 at slow_hot, with 4f0 at -34 against -43 dBc and -24 against -30 dBc, so the network costs no 6f0 and 6 to 9 dB of 4f0 against the ideal. This was not repeated on the final network.

**A second maximum at -6 dBm.** With the reflecting end the tt sweep at -6 dBm has its first null at code 30 and rises again at code 31, which the maxima row counts. The matched line had one maximum there. It is listed.

The 24 GHz tracks and the interstage
------------------------------------

**The interstage was centred low on the drawn core.** The quad's output tracks (0.8 um Metal3 1.5 um apart, risers side by side) and the output stage's base tracks pulled the interstage from 23.6 to 21.6 GHz (ac at the dc point). The quad's outputs now run on Metal5, 0.5 um wide and 3.5 um apart, with one riser each at opposite ends, which took each output's wiring from 12.5 to 6.6 fF a side (``signoff extract``). The far base track of each output-stage row moved to Metal5, which took b7 to b8 from 1.95 to 0.76 fF. Most of b7's remaining 21.9 fF is the bottom plate of its 16 um input capacitor, so a wider or shorter track gains little. Feeding the bases from the middle of their rows would cut their tracks by about a fifth but needs a Metal5 run under the ground spine, and was not done.

**Damping the interstage removed level, not tilt.** The quad drives the interstage as a current source, so away from resonance its impedance is set by its capacitance alone. About 1 kohm across it brought the loaded Q from about 9 to 5, but took 4.5 dB off 24 GHz and 2 dB off the band edges at tt. The interstage stays undamped, and its loaded Q stays near 9 against the plan's 5.

**The steering moved the band's tilt.** The interstage centred with the old steering (inductors at 0.78 of their schematic-only values) gave 22 and 26 GHz at +2.6 and +8.2 dBm at tt with the new steering, because the transformer's f0 advance grows at the lower edge. At 0.88 the edges balanced at tt (+6.7 and +4.9 dBm after the search in the clean-clone run of commit 8b9a2bd), but the slow corners, whose cap_cmim is 1.1 times typical, then sat below the band. 26 GHz at slow_hot read -7.7 dBm against -7, and the extracted core lost 1.7 and 3.6 dB against its schematic at slow_cold and slow_hot, because the schematic cells, with about 15 fF less, sat nearer 24 GHz. At 0.80 the quad bench at code 15 gives slow_hot -0.8, +2.0 and -5.1 dBm at 22, 24 and 26 GHz, the extraction loss is -3.1, -1.6, +0.6 and -2.8 dB at tt, slow_cold, slow_hot and fast_cold, and tt's edges are +3.6 and +7.8 dBm, 4.2 dB apart against the plan's 2 dB. The specification's band row and the extraction row were put first.

**The output stage's bench carried a 12 fF quad.** The extracted quad's collectors measure 11.8 fF differential at tt (4.2 mA an emitter node), 23.6 fF a side, and the top level adds 6 fF of route. The bench's stand-in is now 30 fF a side, which moved its band loss at tt from 6.7 to 7.0 dB.

**The output stage compresses at the new level.** Driven at the core's 6f0 at the cascode input plus 3 dB, the stage compresses by 3.3 dB at tt and 7.0 dB at fast_cold, and its peak Vce reaches 2.16 and 2.62 V against 2.0 V. The stage was sized for a level 8 to 12 dB lower. Its current and its bias belong with the reference for every tail and are listed.

Detector window
---------------

6f0 at the optimum code now spans +0.2 dBm (slow_hot) to +13.2 dBm (fast_cold), where the detector's window of 0.15 to 0.35 V holds about 9 dB of output. A capacitive divider at each follower base (25 fF from the output into 18 fF to ground, about half the old swing) puts slow_hot at 0.153 V and tt at 0.344 V. fast_cold reads 0.51 V and is listed with the spread of the tails. The detector's bench now drives each corner at its own 6f0 at the optimum instead of -4 and +3 dBm, which the core no longer gives.

**The DC power crossed its limit when the output rose.** With the interstage at 0.8 the clean-clone run of commit 2cff137 read 95.6 mW at tt against 95 mW, up from 85.0 mW in the second cut. The output stage draws more current at its new swing (10.3 mA a side at its operating point, about 14 mA at the core's level plus 3 dB in its own bench). The detector's followers now run at half their bleed (0.28 mA), with their divider and replica drop scaled to keep vdet near where it was (within 11 mV at every corner, ``peak`` bench), and tt reads 94.5 mW (clean-clone run of commit 8bf8a07). The output stage's current is the lasting fix and goes with the reference for every tail.

**The followers ran square-law at slow_hot.** The divider that kept fast_cold inside the old comparator's window left slow_hot's bases with 62 mV at +0.2 dBm and 29 mV at the 26 GHz edge (-6.4 dBm), one or two thermal voltages, and vdet moved only 3.7 and 0.93 mV/dB there. The comparator now reads differences only, so we let vdet rise and gave the base swing all the headroom the followers have. At fast_cold's +13.2 dBm the peak forward Vbc plus the largest Vce is the swing plus one Vbe and the collector supply's sag, and must stay under 0.3 V plus 1.3 V. The base now takes 23 fF straight from the output (0.64 of the swing, against 0.27), and the collectors hang on four npn13G2 units that follow a divider tap, because the old resistor tap sagged 0.45 V while the followers charged the sampler's 1 pF. The bleed, which sat below its saturation voltage at every corner, is now an 8:1 mirror with vdet resting at least 70 mV above it. The detector draws 457 uA at tt instead of 607 uA. The tank's capacitor went from 10.2 to 10.18 um for the 1.3 fF a side that the coupling added, and the ``cascode`` bench's figures moved by 0.07 dB or less. The decay is now taken toward vdet at rest from the operating point, because the sampler's 1 pF keeps vdet above rest past the end of the run. The ``peak`` and ``cascode`` benches first loaded vdet with 1 kohm into 1 pF, a stand-in of the comparator's first cut. They now load it with the final comparator's input filter and both holds with their switches closed, built from its own devices. With that load slow_hot's slope read 12.6 mV/dB instead of 13.1 and fast_cold's vdet 0.802 V instead of 0.808, but the decay at fast_cold rose from 0.31 to 0.55 ns against 0.5 ns (``signoff sim signoff/borsix.toml peak``, then the clean-clone run of commit 3981e55). An earlier scratch copy of the same load with 1.5 kohm resistors in place of the switches had read 0.31 ns, most likely because it charged the holds more slowly than the switches do; that was not traced further. The bleed mirror went from 8:1 to 9:1 (0.30 mA at tt), and the decay at fast_cold reads 0.46 ns (``signoff sim signoff/borsix.toml peak``), with slow_hot's slope at 12.5 mV/dB and fast_cold's vdet at 0.795 V. 10:1 read 0.38 ns and met every detector row, but tt's DC power in the chain rose to 94.85 mW against 95, and in ``make band_mismatch`` mismatch sample 8 at slow_hot found no operating point at any of the three frequencies (``Dynamic gmin stepping failed``, then true gmin and source stepping); a ``.nodeset`` on vdet and 20 gmin steps did not help. At 9:1 and at 8:1 the same netlist converges by dynamic gmin stepping, as do the 8 tt samples of the imbalance row at 9:1 (operating points only, run by hand on the run folders' netlists). In the clean-clone run of commit 5345594 the model bench's RF core deck at slow_hot then found no operating point at 9:1, and the bench gave no value there for ``search`` and ``model_agreement``. That deck had neither the chain's 100 Mohm node shunts nor KLU. Its operating point by hand converged with either one, and the deck now carries the shunts, as the chain does; the model bench at slow_hot then read 0 codes and 0.32 dB again (``signoff sim signoff/borsix.toml model``). In the chain logs read (tt, and mismatch samples at slow_hot) the operating point converges only through gmin stepping, and the first iterations flag a singular matrix at vdet, which has no DC path at the zero start. Why a change in one mirror's width decides whether the stepping succeeds is not traced. Schematic figures from ``signoff sim signoff/borsix.toml peak --corner CORNER --samples 0``, with the old detector on the same bench in brackets:

.. list-table::
   :header-rows: 1

   * - corner
     - level (dBm)
     - vdet at rest (V)
     - vdet (V)
     - slope (mV/dB)
     - peak forward Vbc (V)
     - largest Vce (V)
     - decay (ns)
   * - tt
     - 9.6
     - 0.253
     - 0.582
     - 44.3 (17.1)
     - 0.02
     - 1.25
     - 0.13
   * - slow_cold
     - 5.9
     - 0.229
     - 0.439
     - 28.9 (10.8)
     - 0.08
     - 1.09
     - 0.11
   * - slow_hot
     - 0.2
     - 0.232
     - 0.311
     - 13.1 (3.7)
     - -0.30
     - 1.20
     - 0.06
   * - slow_hot
     - -6.4
     - 0.232
     - 0.256
     - 4.7 (0.93)
     -
     -
     -
   * - fast_cold
     - 13.2
     - 0.272
     - 0.808
     - 68.4 (27.7)
     - 0.28
     - 1.28
     - 0.31
