`timescale 1ns / 1ps

module band_prediction_test;

    logic       reset_b = 1'b0;
    logic [1:0] reg_address = 2'd3;
    `include "control_harness.svh"


    pll_control control (.*);

    // the prediction in real arithmetic, rounding halves up
    function automatic int expected_band(input int band_old, input int n_old, input int n_new);
        real ratio;
        int  predicted;
        ratio = real'(4 + band_old) * real'(n_new) / real'(n_old);
        predicted = $rtoi($floor(ratio + 0.5)) - 4;
        if (predicted < 0) predicted = 0;
        if (predicted > 15) predicted = 15;
        return predicted;
    endfunction


    int   misses;
    int   clamped_low;
    int   clamped_high;
    logic [3:0] predicted;

    initial begin
        misses = 0;
        clamped_low = 0;
        clamped_high = 0;
        for (int band_old = 0; band_old < 16; band_old++) begin
            for (int n_old = 7; n_old <= 14; n_old++) begin
                for (int n_new = 7; n_new <= 14; n_new++) begin
                    predicted = control.predict_band(4'(band_old), 4'(n_old), 4'(n_new));
                    if (predicted != 4'(expected_band(band_old, n_old, n_new))) begin
                        misses++;
                        if (misses <= 5)
                            $display("band %0d, N %0d to %0d: predicted %0d, expected %0d", band_old, n_old,
                                     n_new, predicted, expected_band(band_old, n_old, n_new));
                    end
                    if (expected_band(band_old, n_old, n_new) == 0 && (4 + band_old) * n_new < 4 * n_old)
                        clamped_low++;
                    if (expected_band(band_old, n_old, n_new) == 15 && (4 + band_old) * n_new > 19 * n_old)
                        clamped_high++;
                end
            end
        end
        check("prediction_matches_real_arithmetic", misses == 0, $sformatf("%0d of 1024 differ", misses));
        check("prediction_clamps_both_ends", clamped_low > 0 && clamped_high > 0,
              $sformatf("%0d clamped low, %0d clamped high", clamped_low, clamped_high));
        check("known_answers", control.predict_band(4'd4, 4'd10, 4'd14) == 4'd7
              && control.predict_band(4'd8, 4'd14, 4'd7) == 4'd2 && control.predict_band(4'd9, 4'd10, 4'd14) == 4'd14
              && control.predict_band(4'd12, 4'd10, 4'd14) == 4'd15,
              "band 4 at N 10 to 14, 8 at 14 to 7, 9 at 10 to 14 or 12 at 10 to 14");
        $display("DONE %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
