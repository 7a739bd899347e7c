`timescale 1ns / 1ps

module lock_detector_test;

    logic       reset_b = 1'b0;
    logic [1:0] reg_address = 2'd0;
    `include "control_harness.svh"

    logic free_running_fb = 1'b0;
    int cycle_count = 0;
    realtime enable_time;
    realtime lock_time;

    pll_control control (.*);

    always #10 ref_clk = !ref_clk;

    always @(posedge ref_clk) cycle_count <= cycle_count + 1;
    always @(posedge pfd_enable) enable_time = $realtime;
    always @(posedge lock) lock_time = $realtime;


    // one reference cycle of the loop model
    // the divider gives its fb edges 0.5 ns after the rising reference edge once it runs, and in_window
    // settles 1 ns after that edge as it does after the pfd reset
    task automatic reference_cycle(input logic window, input int fb_edges);
        @(posedge ref_clk);
        #0.5;
        if ((divider_reset_b || free_running_fb) && fb_edges > 0) fb = 1'b1;
        #0.5 in_window = window;
        #1.5 fb = 1'b0;
        if ((divider_reset_b || free_running_fb) && fb_edges > 1) begin
            #3 fb = 1'b1;
            #2 fb = 1'b0;
        end
    endtask

    // run cycles and report whether lock was seen high, low, or both at the rising edges
    task automatic run_cycles(input int count, input logic window, input int fb_edges,
                              output logic seen_high, output logic seen_low);
        seen_high = 1'b0;
        seen_low = 1'b0;
        repeat (count) begin
            reference_cycle(window, fb_edges);
            if (lock) seen_high = 1'b1;
            else seen_low = 1'b1;
        end
    endtask

    logic seen_high;
    logic seen_before;
    logic seen_low;
    logic ignore;
    int   start_cycle;
    int   failed_cycle;
    logic [3:0] band_found;

    initial begin
        #3 reset_b = 1'b0;
        #100 reset_b = 1'b1;
        bias_ok = 1'b1;
        repeat (3) @(posedge ref_clk);
        write_register(2'd0, 8'd14, 1'b1);
        write_register(2'd1, 8'h02, 1'b1);
        write_register(2'd2, 8'd5, 1'b1);

        start_cycle = cycle_count;
        while (!pfd_enable && cycle_count - start_cycle < 100) reference_cycle(1'b0, 1);
        check("loop_closed", pfd_enable && pump_enable && !preset && run && divider_reset_b,
              "pfd and pump not released within 100 cycles");
        check("codes_written", n == 4'd14 && band == 4'd5, $sformatf("n %0d band %0d", n, band));
        run_cycles(4, 1'b0, 1, seen_high, ignore);
        check("no_lock_outside_window", !seen_high, "lock with in_window low");

        // lock needs 32 cycles in a row
        run_cycles(31, 1'b1, 1, seen_high, ignore);
        seen_before = seen_high;
        run_cycles(6, 1'b0, 1, seen_high, ignore);
        check("no_lock_after_31", !seen_before && !seen_high, "lock after 31 good cycles");

        run_cycles(32, 1'b1, 1, seen_high, ignore);
        run_cycles(5, 1'b0, 1, seen_high, seen_low);
        check("lock_after_32", seen_high && lock, "no lock after 32 good cycles");

        #1 check("status_lock", reg_read_data[0] && !reg_read_data[3],
                 $sformatf("status %b", reg_read_data));

        // 8 cycles in a row outside the window clear it
        run_cycles(10, 1'b1, 1, ignore, seen_low);
        check("lock_held_in_window", !seen_low, "lock dropped in window");

        run_cycles(7, 1'b0, 1, ignore, seen_low);
        run_cycles(10, 1'b1, 1, ignore, seen_low);
        check("lock_held_after_7_outside", !seen_low, "lock cleared after 7 outside cycles");

        run_cycles(7, 1'b0, 1, ignore, seen_low);
        run_cycles(1, 1'b1, 1, ignore, seen_low);
        run_cycles(7, 1'b0, 1, ignore, seen_low);
        run_cycles(10, 1'b1, 1, ignore, seen_low);
        check("outside_count_restarts", !seen_low, "lock cleared by 14 outside cycles not in a row");

        // lock_lost clears once read, so the address stays off status until the check
        reg_address = 2'd0;
        run_cycles(8, 1'b0, 1, ignore, ignore);
        run_cycles(6, 1'b1, 1, seen_high, ignore);
        check("lock_cleared_after_8_outside", !lock, "lock held after 8 outside cycles");
        reg_address = 2'd3;
        #1 check("status_lock_lost", reg_read_data[3] && !reg_read_data[0],
                 $sformatf("status %b", reg_read_data));

        // relock after a loss
        run_cycles(40, 1'b1, 1, seen_high, ignore);
        check("relock", lock, "no relock after 40 good cycles");

        // one count mismatch clears it
        run_cycles(1, 1'b1, 0, ignore, ignore);
        run_cycles(5, 1'b1, 1, ignore, ignore);
        check("lock_cleared_by_missing_edge", !lock, "lock held with a missing fb edge");

        run_cycles(40, 1'b1, 1, ignore, ignore);
        check("relock_after_missing_edge", lock, "no relock after 40 good cycles");

        run_cycles(1, 1'b1, 2, ignore, ignore);
        run_cycles(5, 1'b1, 1, ignore, ignore);
        check("lock_cleared_by_extra_edge", !lock, "lock held with an extra fb edge");

        run_cycles(40, 1'b1, 1, ignore, ignore);
        check("relock_after_extra_edge", lock, "no relock after 40 good cycles");

        // a mismatch resets the count toward lock
        run_cycles(1, 1'b1, 0, ignore, ignore);
        run_cycles(5, 1'b1, 1, ignore, ignore);
        run_cycles(20, 1'b1, 1, ignore, ignore);
        run_cycles(1, 1'b1, 2, ignore, ignore);
        run_cycles(31, 1'b1, 1, seen_high, ignore);
        seen_before = seen_high;
        run_cycles(4, 1'b0, 1, seen_high, ignore);
        check("mismatch_restarts_lock_count", !seen_before && !seen_high,
              "lock with a mismatch inside the 32 cycles");

        // lock latency from the pfd release
        // with fb running before the divider restart, only cycles after the release may count, so lock comes
        // 32 counted cycles and 2 pipeline cycles after pfd_enable; the band search comes first
        free_running_fb = 1'b1;
        @(negedge ref_clk) reset_b = 1'b0;
        #5 reset_b = 1'b1;
        start_cycle = cycle_count;
        while (!pfd_enable && cycle_count - start_cycle < 1000) reference_cycle(1'b1, 1);
        while (!lock && cycle_count - start_cycle < 1100) reference_cycle(1'b1, 1);
        check("lock_latency", pfd_enable && lock && lock_time - enable_time == 34 * 20.0,
              $sformatf("lock %0.1f ns after pfd_enable", lock_time - enable_time));

        // calibration failure: fb keeps pace but in_window never rises, so acquisition times out after the
        // search and the band found is kept
        @(negedge ref_clk) reset_b = 1'b0;
        #5 reset_b = 1'b1;
        start_cycle = cycle_count;
        while (!pfd_enable && cycle_count - start_cycle < 1000) reference_cycle(1'b0, 1);
        band_found = band;
        while (!error && cycle_count - start_cycle < 2000) reference_cycle(1'b0, 1);
        check("failed_after_timeout", error && reg_read_data[2] && !reg_read_data[1] && !lock && band == band_found,
              $sformatf("error %b status %b band %0d", error, reg_read_data, band));
        failed_cycle = cycle_count - start_cycle;
        run_cycles(300, 1'b0, 1, seen_high, ignore);
        check("failed_holds", error && reg_read_data[2] && !seen_high && band == band_found && !pfd_enable
              && !pump_enable && preset, $sformatf("error %b status %b band %0d pfd %b pump %b preset %b", error,
              reg_read_data, band, pfd_enable, pump_enable, preset));
        write_register(2'd0, 8'd12, 1'b1);
        run_cycles(3, 1'b0, 1, ignore, ignore);
        check("write_leaves_failed", !error && reg_read_data[1] && !reg_read_data[2] && n == 4'd12,
              $sformatf("error %b status %b n %0d", error, reg_read_data, n));

        $display("DONE %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
