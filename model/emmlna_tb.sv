// ============================================================================
// emmlna_tb.sv        model testbench: tone, monocycle, compression, noise
// ============================================================================

`timescale 1fs / 1fs

`include "emmlna_params.svh"

module emmlna_tb;

    localparam real F0 = 4.0e9;

`include "emmlna_drive.svh"

    // Amplitude of the quiet output at freq for an incident tone of
    // amplitude amp, over a window of whole periods after settling
    task automatic tone(input real freq, input real amp, input real settle,
                        input real window, output real out_amp);
        real re, im, phase;
        integer count, index;
        count = $rtoi($floor(window * freq + 0.5) / freq / STEP_S + 0.5);
        repeat ($rtoi(settle / STEP_S)) begin
            rfin = amp * $sin(2.0 * PI * freq * now_s);
            step();
        end
        re = 0.0;
        im = 0.0;
        for (index = 0; index < count; index++) begin
            rfin = amp * $sin(2.0 * PI * freq * now_s);
            step();
            phase = 2.0 * PI * freq * (now_s - STEP_S);
            re = re + quiet_out * $cos(phase);
            im = im + quiet_out * $sin(phase);
        end
        out_amp = 2.0 * $sqrt(re * re + im * im) / count;
    endtask

    function automatic real incident_amp(input real dbm);
        return $sqrt(2.0 * R0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    function automatic real db20(input real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // ------------------------------------------------------------------------
    // Measurements
    // ------------------------------------------------------------------------
    // small signal, -50 dBm
    task automatic s21_at(input real freq, output real s21_db);
        real out_amp;
        tone(freq, incident_amp(-50.0), 30.0e-9, 20.0e-9, out_amp);
        s21_db = db20(out_amp / incident_amp(-50.0));
    endtask

    task automatic pulse(output real peak_in, output real peak_out);
        real start;
        start = now_s;
        peak_in = 0.0;
        peak_out = 0.0;
        while (now_s - start < PULSE_LEN) begin
            rfin = monocycle(now_s - start);
            step();
            if ($abs(rfin) > peak_in)
                peak_in = $abs(rfin);
            if ($abs(quiet_out) > peak_out)
                peak_out = $abs(quiet_out);
        end
    endtask

    // 4 GHz levels of the p1db bench, one curve line each
    real levels [0:19] = '{-40.0, -34.0, -30.0, -28.0, -27.0, -26.0, -25.0, -24.0, -23.0, -22.0,
                           -21.0, -20.0, -19.0, -18.0, -17.0, -16.0, -15.0, -14.0, -13.0, -12.0};

    task automatic compression();
        real out_amp;
        integer level;
        for (level = 0; level < 20; level++) begin
            tone(F0, incident_amp(levels[level]), 10.0e-9, 10.0e-9, out_amp);
            $display("curve %8.3f %10.5f", levels[level], db20(out_amp / incident_amp(levels[level])));
        end
    endtask

    // Source noise at 290 K into both copies; the noise factor is the total
    // output noise over the part due to the source.
    task automatic noise_figure(input integer samples, output real nf_db);
        real sigma, total, source, draw;
        integer seed, index;
        seed = 7;
        sigma = $sqrt(KT0 * R0 / (2.0 * STEP_S));
        total = 0.0;
        source = 0.0;
        for (index = -20000; index < samples; index++) begin
            unit_gaussian(seed, draw);
            rfin = sigma * draw;
            step();
            if (index >= 0) begin
                total = total + noisy_out * noisy_out;
                source = source + quiet_out * quiet_out;
            end
        end
        rfin = 0.0;
        nf_db = 10.0 * $log10(total / source);
    endtask

    // ------------------------------------------------------------------------
    // Runs, chosen by plusargs
    // ------------------------------------------------------------------------
    real s21_db, peak_in, peak_out, nf_db;
    integer samples, index;

    real sweep_freqs [0:13] = '{0.05e9, 0.1e9, 0.2e9, 0.5e9, 1.0e9, 2.0e9, 3.1e9,
                                4.0e9, 5.0e9, 6.0e9, 7.0e9, 8.0e9, 10.0e9, 12.0e9};

    initial begin
        #(STEP_FS / 2);

        s21_at(F0, s21_db);
        $display("model_s21_db = %.6f", s21_db);

        if ($test$plusargs("pulse")) begin
            idle(100.0e-9);
            pulse(peak_in, peak_out);
            $display("out_peak_mv = %.6f", peak_out * 1.0e3);
            $display("peak_error_db = %.6f", db20(peak_out / peak_in) - s21_db);
        end

        if ($test$plusargs("compression")) begin
            idle(100.0e-9);
            compression();
        end

        if ($test$plusargs("noise")) begin
            if (!$value$plusargs("samples=%d", samples))
                samples = 1000000;
            idle(100.0e-9);
            noise_figure(samples, nf_db);
            $display("model_nf_db = %.6f", nf_db);
        end

        if ($test$plusargs("sweep")) begin
            for (index = 0; index < 14; index++) begin
                idle(50.0e-9);
                s21_at(sweep_freqs[index], s21_db);
                $display("sweep %12.5e %10.5f", sweep_freqs[index], s21_db);
            end
        end

        $finish;
    end

endmodule
