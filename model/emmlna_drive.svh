// ============================================================================
// emmlna_drive.svh    testbench constants, model copies and stepping
// ============================================================================
// Included inside a testbench module, after emmlna_params.svh.

    localparam real    PI      = 3.14159265358979;
    localparam real    R0      = 50.0;
    localparam real    KT0     = 1.380649e-23 * 290.0;
    localparam integer STEP_FS = 1000;
    localparam real    STEP_S  = STEP_FS * 1.0e-15;

    // monocycle of the pulse bench: incident wave, half its 20 mV source
    localparam real TAU       = 39.8e-12;
    localparam real T_PEAK    = 0.4e-9;
    localparam real PULSE_PK  = 10.0e-3;
    localparam real PULSE_LEN = 2.0e-9;

    real rfin = 0.0;
    real quiet_out, noisy_out;

    emmlna #(`EMMLNA_PARAMS, .STEP_FS(STEP_FS), .NOISY(1'b0))          quiet (.rfin(rfin), .rfout(quiet_out));
    emmlna #(`EMMLNA_PARAMS, .STEP_FS(STEP_FS), .NOISY(1'b1), .SEED(1)) noisy (.rfin(rfin), .rfout(noisy_out));

    // Inputs change and outputs are read half a step after the model's own
    // sample instants, so the two never race.
    real now_s = 0.0;

    task automatic step();
        #(STEP_FS);
        now_s = now_s + STEP_S;
    endtask

    task automatic idle(input real seconds);
        rfin = 0.0;
        repeat ($rtoi(seconds / STEP_S)) step();
    endtask

    function automatic real monocycle(input real since_start);
        real x;
        x = (since_start - T_PEAK) / TAU;
        return since_start < PULSE_LEN ? PULSE_PK / 0.60653066 * x * $exp(-0.5 * x * x) : 0.0;
    endfunction

    // one draw of a seeded unit Gaussian, Box-Muller
    task automatic unit_gaussian(inout integer seed, output real draw);
        real u1, u2;
        u1 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
        u2 = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483648.0;
        draw = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endtask
