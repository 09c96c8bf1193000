// ============================================================================
// emmlna.sv           real-number model of the UWB LNA
// ============================================================================

`timescale 1fs / 1fs

module emmlna #(
    parameter real    GAIN_DB   = 18.7,     // S21 at the 4 GHz band centre
    parameter real    F_LOW_HZ  = 70.0e6,   // lower band edge
    parameter real    F_HIGH_HZ = 6.1e9,    // upper band edge
    parameter real    Q_HIGH    = 1.5,      // upper edge pole pair
    parameter real    NF_DB     = 3.4,      // noise figure at 4 GHz
    parameter real    P1DB_DBM  = -21.3,    // input 1 dB compression at 4 GHz
    parameter integer STEP_FS   = 1000,     // sample period
    parameter integer SEED      = 1,
    parameter bit     NOISY     = 1'b1
) (
    input  real rfin,                       // incident wave at RFIN
    output real rfout                       // across the 50 ohm next-stage load
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam real PI     = 3.14159265358979;
    localparam real R0     = 50.0;
    localparam real KT0    = 1.380649e-23 * 290.0;
    localparam real F0     = 4.0e9;
    localparam real STEP_S = STEP_FS * 1.0e-15;

    // tanh's fundamental falls 1 dB at an input amplitude of 0.7127 VSAT
    localparam real TANH_1DB = 0.7127;

    localparam real WL = 2.0 * PI * F_LOW_HZ;
    localparam real WH = 2.0 * PI * F_HIGH_HZ;
    localparam real W0 = 2.0 * PI * F0;

    // ------------------------------------------------------------------------
    // Transfer function
    // ------------------------------------------------------------------------
    //   H(s) = G * HP(s) * LP2(s) * LP1(s)
    //   HP(s)  = s^2 / (s^2 + sqrt(2) WL s + WL^2)    two coupling networks
    //   LP2(s) = WH^2 / (s^2 + WH s / Q_HIGH + WH^2)  peaking coils on the
    //                                                 stage capacitances
    //   LP1(s) = WH / (s + WH)                        output pole
    // G sets |H(j W0)| to GAIN_DB.
    function automatic real band_shape(input real w);
        real hp, lp2, lp1;
        hp  = w * w / $sqrt((WL * WL - w * w) ** 2 + 2.0 * (w * WL) ** 2);
        lp2 = WH * WH / $sqrt((WH * WH - w * w) ** 2 + (w * WH / Q_HIGH) ** 2);
        lp1 = WH / $sqrt(WH * WH + w * w);
        return hp * lp2 * lp1;
    endfunction

    localparam real GAIN = 10.0 ** (GAIN_DB / 20.0) / band_shape(W0);

    // input-referred noise: (F - 1) k T0 R0 one-sided, over fs / 2
    localparam real NOISE_RMS = $sqrt((10.0 ** (NF_DB / 10.0) - 1.0) * KT0 * R0 / (2.0 * STEP_S));

    // output limiter: 1 dB compressed at the incident amplitude of P1DB_DBM
    localparam real A1DB = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (P1DB_DBM / 10.0));
    localparam real VSAT = 10.0 ** (GAIN_DB / 20.0) * A1DB / TANH_1DB;

    // ------------------------------------------------------------------------
    // Bilinear sections, each prewarped at its own corner
    // ------------------------------------------------------------------------
    // s-domain (b2 s^2 + b1 s + b0) / (a2 s^2 + a1 s + a0), transposed direct
    // form II
    real num [0:2][0:2];
    real den [0:2][1:2];
    real state [0:2][1:2];

    task automatic bilinear(input integer section, input real w,
                            input real b2, input real b1, input real b0,
                            input real a2, input real a1, input real a0);
        real k, d0;
        k  = w / $tan(w * STEP_S / 2.0);
        d0 = a2 * k * k + a1 * k + a0;
        num[section][0] = (b2 * k * k + b1 * k + b0) / d0;
        num[section][1] = 2.0 * (b0 - b2 * k * k) / d0;
        num[section][2] = (b2 * k * k - b1 * k + b0) / d0;
        den[section][1] = 2.0 * (a0 - a2 * k * k) / d0;
        den[section][2] = (a2 * k * k - a1 * k + a0) / d0;
        state[section][1] = 0.0;
        state[section][2] = 0.0;
    endtask

    initial begin
        bilinear(0, WL, 1.0, 0.0, 0.0,     1.0, $sqrt(2.0) * WL, WL * WL);
        bilinear(1, WH, 0.0, 0.0, WH * WH, 1.0, WH / Q_HIGH,     WH * WH);
        bilinear(2, WH, 0.0, 0.0, WH,      0.0, 1.0,             WH);
        rfout = 0.0;
    end

    // ------------------------------------------------------------------------
    // Noise source
    // ------------------------------------------------------------------------
    integer seed = SEED;

    // Box-Muller on two uniform draws in (0, 1]
    function automatic real gaussian();
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
        u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    // ------------------------------------------------------------------------
    // One sample a step
    // ------------------------------------------------------------------------
    real x, y;

    always #(STEP_FS) begin
        x = GAIN * (rfin + (NOISY ? NOISE_RMS * gaussian() : 0.0));
        for (int section = 0; section < 3; section++) begin
            y = num[section][0] * x + state[section][1];
            state[section][1] = num[section][1] * x - den[section][1] * y + state[section][2];
            state[section][2] = num[section][2] * x - den[section][2] * y;
            x = y;
        end
        rfout = VSAT * $tanh(x / VSAT);
    end

endmodule
