Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that was taken. Figures are from schematic runs at the corner named.

Chain bench
-----------

**The first chain run timed out.** With gear integration and 1 ps steps, one chain run at tt needed more than 20 CPU minutes and was stopped by its time limit. About 130 PSP MOS devices (bias DAC, sampler, kit buffers) are evaluated at every Newton iteration, at roughly 2 ms an iteration, and the 24 GHz output holds the step near 1 ps for the whole 140 ns. Trapezoidal integration at 2 ps holds 6f0 within 0.1 dB of a 0.5 ps gear run, where gear at 2 ps damps it by 2.4 dB and trapezoidal at 3 ps loses 0.5 dB. The chain now runs trapezoidal at 2 ps with reltol 1e-3, about 10.5 CPU minutes at tt.

**Straight-line resampling lost 0.1 dB at 7f0.** The measurement code resamples the simulator's uneven steps onto a uniform grid before the DFT. Linear interpolation between points 2 ps apart damps 28 and 32 GHz by about 0.1 dB, which the synthetic test caught at 7f0. Cubic Hermite interpolation with slopes from the neighbouring points brings every order within 0.003 dB.
