// Borsix behavioural model: the 4 GHz LO at a 50 ohm port in, harmonics 1 to 8 of it
// into a 100 ohm differential load out, for a bias code, input power and balun imbalance.
// The input is normalised to its own amplitude, x = cos(w0 t + phi), so that the
// Chebyshev polynomial T_n(x) is cos(n (w0 t + phi)), and each harmonic's level
// comes from the fitted laws below. The defaults are the fit at typical; the model bench
// fits each corner afresh.

`include "constants.vams"
`include "disciplines.vams"

module borsix(rf_in, rf_out_p, rf_out_n);
    inout rf_in, rf_out_p, rf_out_n;
    electrical rf_in, rf_out_p, rf_out_n;
    electrical slope;

    // operating point
    (*type="instance"*) parameter real code = 16 from [0:31];
    (*type="instance"*) parameter real bal_db = 0;
    (*type="instance"*) parameter real bal_deg = 0;

    // ports
    // The amplitude is taken from the input and its derivative, so f0 must be the LO's frequency.
    parameter real f0 = 4e9 from (0:inf);
    parameter real r_in = 50 from (0:inf);
    parameter real r_load = 100 from (0:inf);
    parameter real amplitude_floor = 1e-6 from (0:inf);

    // DAC map, vbias - vref in V against the code
    parameter real dac_offset = -0.07199;
    parameter real dac_step = 0.005723 from (0:inf);
    parameter real dac_bend = -6.193e-08;

    // 6f0 at the load: height in dBm, optimum offset and first null in V, each a law of input power in dBm
    parameter real peak_dbm = -2.182;
    parameter real peak_slope = 1.128;
    parameter real peak_bend = -0.09828;
    parameter real optimum_v = 0.0108;
    parameter real optimum_slope = 0.0004567;
    parameter real optimum_bend = -0.0001013;
    parameter real null_v = 0.1793 from (0:inf);
    parameter real null_slope = 0.08558;
    parameter real null_bend = 0.001177;

    // input power range of the fit; below it every harmonic falls by its order in dB per dB
    parameter real pin_min = -6;
    parameter real pin_max = 6;

    // other harmonics at the load: dBm at zero offset and 0 dBm, per V and V^2 of offset, per dB and dB^2
    // of input power, and per V dB of the two together
    parameter real h1_dbm = -67.16, h1_bias = -29.2, h1_bias2 = 898.7, h1_slope = 0.5139, h1_bend = 0.006562, h1_cross = 9.663;
    parameter real h2_dbm = -24.34, h2_bias = 1.562, h2_bias2 = -8.445, h2_slope = -0.007116, h2_bend = -0.02846, h2_cross = 0.2665;
    parameter real h3_dbm = -55.71, h3_bias = -77.46, h3_bias2 = 833.3, h3_slope = 0.2994, h3_bend = 0.04754, h3_cross = 2.431;
    parameter real h4_dbm = -19.8, h4_bias = 6.985, h4_bias2 = -227.7, h4_slope = 0.2539, h4_bend = -0.06329, h4_cross = 1.371;
    parameter real h5_dbm = -36.93, h5_bias = 89.55, h5_bias2 = -870.2, h5_slope = 1.821, h5_bend = -0.1626, h5_cross = -11.83;
    parameter real h7_dbm = -51.77, h7_bias = -29.54, h7_bias2 = -247.3, h7_slope = 1.446, h7_bend = 0.05341, h7_cross = 6.044;
    parameter real h8_dbm = -19.88, h8_bias = -23.53, h8_bias2 = -2583, h8_slope = 1.701, h8_bend = -0.3428, h8_cross = 44.84;

    // odd harmonics' peak volts at the load per unit of complex imbalance, |ratio of the halves - 1|
    parameter real h1_imbalance = 0.02078 from [0:inf);
    parameter real h3_imbalance = 0.1043 from [0:inf);
    parameter real h5_imbalance = 0.2562 from [0:inf);
    parameter real h7_imbalance = 0.02296 from [0:inf);

    analog function real volts;
        input level, ohms;
        real level, ohms;
        volts = sqrt(2 * ohms * 1e-3 * pow(10, level / 10));
    endfunction

    analog function real law;
        input base, bias, bias2, power, power2, joint, offset, pin;
        real base, bias, bias2, power, power2, joint, offset, pin;
        law = base + bias * offset + bias2 * offset * offset + power * pin + power2 * pin * pin + joint * offset * pin;
    endfunction

    real v, quadrature, amplitude, x, pin, held, below, offset, optimum, null, shape, ratio, mismatch;
    real a1, a2, a3, a4, a5, a6, a7, a8;
    real t1, t2, t3, t4, t5, t6, t7, t8, drive;

    analog begin
        // input: a matched port, its amplitude from the value and the derivative held on node slope
        I(rf_in) <+ V(rf_in) / r_in;
        I(slope) <+ V(slope);
        I(slope) <+ -ddt(V(rf_in)) / (`M_TWO_PI * f0);
        v = V(rf_in);
        quadrature = V(slope);
        amplitude = sqrt(v * v + quadrature * quadrature + amplitude_floor * amplitude_floor);
        x = min(max(v / amplitude, -1), 1);
        pin = 10 * log(amplitude * amplitude / (2 * r_in) / 1e-3);
        held = min(max(pin, pin_min), pin_max);
        below = min(pin - pin_min, 0);

        // bias and imbalance
        offset = dac_offset + dac_step * code + dac_bend * code * code;
        ratio = pow(10, bal_db / 20);
        mismatch = sqrt(pow(ratio * cos(bal_deg * `M_PI / 180) - 1, 2) + pow(ratio * sin(bal_deg * `M_PI / 180), 2));

        // 6f0
        optimum = optimum_v + optimum_slope * held + optimum_bend * held * held;
        null = null_v * exp(null_slope * held + null_bend * held * held);
        shape = cos(`M_PI / 2 * (offset - optimum) / null);
        a6 = volts(peak_dbm + peak_slope * held + peak_bend * held * held + 6 * below, r_load) * shape * shape;

        // the other harmonics
        a1 = hypot(volts(law(h1_dbm, h1_bias, h1_bias2, h1_slope, h1_bend, h1_cross, offset, held), r_load), h1_imbalance * mismatch);
        a2 = volts(law(h2_dbm, h2_bias, h2_bias2, h2_slope, h2_bend, h2_cross, offset, held), r_load);
        a3 = hypot(volts(law(h3_dbm, h3_bias, h3_bias2, h3_slope, h3_bend, h3_cross, offset, held), r_load), h3_imbalance * mismatch);
        a4 = volts(law(h4_dbm, h4_bias, h4_bias2, h4_slope, h4_bend, h4_cross, offset, held), r_load);
        a5 = hypot(volts(law(h5_dbm, h5_bias, h5_bias2, h5_slope, h5_bend, h5_cross, offset, held), r_load), h5_imbalance * mismatch);
        a7 = hypot(volts(law(h7_dbm, h7_bias, h7_bias2, h7_slope, h7_bend, h7_cross, offset, held), r_load), h7_imbalance * mismatch);
        a8 = volts(law(h8_dbm, h8_bias, h8_bias2, h8_slope, h8_bend, h8_cross, offset, held), r_load);
        a1 = a1 * pow(10, 1 * below / 20);
        a2 = a2 * pow(10, 2 * below / 20);
        a3 = a3 * pow(10, 3 * below / 20);
        a4 = a4 * pow(10, 4 * below / 20);
        a5 = a5 * pow(10, 5 * below / 20);
        a7 = a7 * pow(10, 7 * below / 20);
        a8 = a8 * pow(10, 8 * below / 20);

        // Chebyshev polynomials, T_n(cos t) = cos(n t)
        t1 = x;
        t2 = 2 * x * t1 - 1;
        t3 = 2 * x * t2 - t1;
        t4 = 2 * x * t3 - t2;
        t5 = 2 * x * t4 - t3;
        t6 = 2 * x * t5 - t4;
        t7 = 2 * x * t6 - t5;
        t8 = 2 * x * t7 - t6;
        drive = a1 * t1 + a2 * t2 + a3 * t3 + a4 * t4 + a5 * t5 + a6 * t6 + a7 * t7 + a8 * t8;

        // output: each side behind half the load, so the nominal load sees drive differentially
        I(rf_out_p) <+ (V(rf_out_p) - drive) / (r_load / 2);
        I(rf_out_n) <+ (V(rf_out_n) + drive) / (r_load / 2);
    end
endmodule
