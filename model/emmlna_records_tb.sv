// ============================================================================
// emmlna_records_tb.sv  long records on the model: pulse train, two tones
// ============================================================================

`timescale 1fs / 1fs

`include "emmlna_params.svh"

module emmlna_records_tb;

`include "emmlna_drive.svh"

    // one monocycle every 10 ns; the noise is read from 4 ns on
    localparam real PERIOD    = 10.0e-9;
    localparam real GAP_START = 4.0e-9;

    // two tones 100 MHz apart; 200 ns holds whole periods of each and of
    // both third-order products
    localparam real F1     = 3.95e9;
    localparam real F2     = 4.05e9;
    localparam real WINDOW = 200.0e-9;

    function automatic real dbm(input real amplitude);
        return 10.0 * $log10(amplitude * amplitude / (2.0 * R0) / 1.0e-3);
    endfunction

    // ------------------------------------------------------------------------
    // Pulse train with the source's noise at 290 K and the model's own
    // ------------------------------------------------------------------------
    integer seed = 11;

    task automatic pulse_train(input integer pulses);
        real start, peak, peak_sum, peak_square, peak_least, noise_square, sigma, draw;
        integer pulse, noise_count;
        sigma = $sqrt(KT0 * R0 / (2.0 * STEP_S));
        peak_sum = 0.0;
        peak_square = 0.0;
        peak_least = 1.0e9;
        noise_square = 0.0;
        noise_count = 0;
        for (pulse = 0; pulse < pulses; pulse++) begin
            start = now_s;
            peak = 0.0;
            while (now_s - start < PERIOD) begin
                unit_gaussian(seed, draw);
                rfin = monocycle(now_s - start) + sigma * draw;
                step();
                if (now_s - start < PULSE_LEN) begin
                    if ($abs(noisy_out) > peak)
                        peak = $abs(noisy_out);
                end else if (now_s - start >= GAP_START) begin
                    noise_square = noise_square + noisy_out * noisy_out;
                    noise_count++;
                end
            end
            peak_sum = peak_sum + peak;
            peak_square = peak_square + peak * peak;
            if (peak < peak_least)
                peak_least = peak;
        end
        rfin = 0.0;
        $display("pulses = %0d", pulses);
        $display("pulse_in_peak_mv = %.6f", PULSE_PK * 1.0e3);
        $display("out_peak_mean_mv = %.6f", peak_sum / pulses * 1.0e3);
        $display("out_peak_sigma_mv = %.6f",
                 $sqrt(peak_square / pulses - (peak_sum / pulses) ** 2) * 1.0e3);
        $display("out_peak_least_mv = %.6f", peak_least * 1.0e3);
        $display("out_noise_rms_mv = %.6f", $sqrt(noise_square / noise_count) * 1.0e3);
        $display("peak_to_noise_db = %.6f",
                 20.0 * $log10(peak_sum / pulses / $sqrt(noise_square / noise_count)));
    endtask

    // ------------------------------------------------------------------------
    // Two-tone third-order intercept, noise off
    // ------------------------------------------------------------------------
    task automatic two_tone(input real tone_dbm);
        real amp, phase, re [0:2], im [0:2], freqs [0:2], out_amp [0:2];
        integer index, count, line;
        freqs[0] = F1;
        freqs[1] = 2.0 * F1 - F2;
        freqs[2] = 2.0 * F2 - F1;
        amp = $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (tone_dbm / 10.0));
        count = $rtoi(WINDOW / STEP_S + 0.5);
        repeat ($rtoi(30.0e-9 / STEP_S)) begin
            rfin = amp * ($sin(2.0 * PI * F1 * now_s) + $sin(2.0 * PI * F2 * now_s));
            step();
        end
        for (line = 0; line < 3; line++) begin
            re[line] = 0.0;
            im[line] = 0.0;
        end
        for (index = 0; index < count; index++) begin
            rfin = amp * ($sin(2.0 * PI * F1 * now_s) + $sin(2.0 * PI * F2 * now_s));
            step();
            for (line = 0; line < 3; line++) begin
                phase = 2.0 * PI * freqs[line] * now_s;
                re[line] = re[line] + quiet_out * $cos(phase);
                im[line] = im[line] + quiet_out * $sin(phase);
            end
        end
        rfin = 0.0;
        for (line = 0; line < 3; line++)
            out_amp[line] = 2.0 * $sqrt(re[line] * re[line] + im[line] * im[line]) / count;
        // IIP3 = Pin + (Pout at F1 - Pout of the weaker product) / 2
        $display("two_tone %6.1f %10.4f %10.4f %10.4f", tone_dbm, dbm(out_amp[0]), dbm(out_amp[1]), dbm(out_amp[2]));
        $display("iip3 %6.1f %10.5f", tone_dbm,
                 tone_dbm + (dbm(out_amp[0]) - dbm(out_amp[1] > out_amp[2] ? out_amp[1] : out_amp[2])) / 2.0);
    endtask

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------
    integer pulses;

    initial begin
        #(STEP_FS / 2);
        if (!$value$plusargs("pulses=%d", pulses))
            pulses = 1000;

        idle(50.0e-9);
        pulse_train(pulses);

        idle(100.0e-9);
        two_tone(-40.0);
        idle(100.0e-9);
        two_tone(-35.0);
        idle(100.0e-9);
        two_tone(-30.0);
        $finish;
    end

endmodule
