`timescale 1ns / 1ps

module relock_test;

    logic       reset_b = 1'b0;
    logic [1:0] reg_address = 2'd0;
    `include "control_harness.svh"
    `include "loop_model.svh"

    pll_control control (.*);

    always #10 ref_clk = !ref_clk;

    bit   watching = 1'b0;
    logic preset_seen;
    logic search_seen;
    logic pfd_dropped;
    logic band_moved;
    logic [3:0] band_locked;
    int   lost_cycle;
    int   search_cycle;
    int   cycle_count = 0;

    always @(posedge ref_clk) begin
        cycle_count <= cycle_count + 1;
        if (watching) begin
            if (preset) preset_seen = 1'b1;
            if (control.searching) search_seen = 1'b1;
            if (!pfd_enable) pfd_dropped = 1'b1;
            if (band != band_locked) band_moved = 1'b1;
        end
    end

    task automatic start_watch();
        preset_seen = 1'b0;
        search_seen = 1'b0;
        pfd_dropped = 1'b0;
        band_moved = 1'b0;
        band_locked = band;
        watching = 1'b1;
    endtask

    task automatic read_status(output logic [7:0] status);
        @(negedge ref_clk) reg_address = 2'd3;
        #1 status = reg_read_data;
        @(negedge ref_clk) reg_address = 2'd0;
    endtask

    logic [7:0] status_first;
    logic [7:0] status_second;

    initial begin
        #3 reset_b = 1'b0;
        #100 reset_b = 1'b1;
        bias_ok = 1'b1;
        wait_cycles_until_lock(2000);
        check("locked", lock, "no lock");

        // 8 cycles outside the window: lock is lost, and the loop re-acquires in its band from the filter
        start_watch();
        @(negedge ref_clk) window_good = 1'b0;
        repeat (12) @(posedge ref_clk);
        window_good = 1'b1;
        check("window_loss_clears_lock", !lock, "lock held");
        wait_cycles_until_lock(400);
        watching = 1'b0;
        check("window_loss_relocks", lock, "no relock");
        check("window_loss_stays_in_band", !preset_seen && !search_seen && !pfd_dropped && !band_moved,
              $sformatf("preset %b search %b pfd dropped %b band moved %b", preset_seen, search_seen,
                        pfd_dropped, band_moved));

        // lock_lost outlives the relock and clears once status has been read
        repeat (20) @(posedge ref_clk);
        read_status(status_first);
        read_status(status_second);
        check("lock_lost_kept_until_read", status_first == 8'h09 && status_second == 8'h01,
              $sformatf("status %b, then %b", status_first, status_second));

        // one missing fb edge: the same re-acquisition
        wait_cycles_until_lock(2000);
        repeat (40) @(posedge ref_clk);
        check("locked_before_missing_edge", lock, "no lock");
        start_watch();
        @(posedge ref_clk) fb_stopped = 1'b1;
        @(posedge ref_clk) fb_stopped = 1'b0;
        repeat (6) @(posedge ref_clk);
        check("missing_edge_clears_lock", !lock, "lock held");
        wait_cycles_until_lock(400);
        watching = 1'b0;
        check("missing_edge_relocks_in_band", lock && !preset_seen && !search_seen && !pfd_dropped && !band_moved,
              $sformatf("lock %b preset %b search %b pfd dropped %b band moved %b", lock, preset_seen,
                        search_seen, pfd_dropped, band_moved));
        read_status(status_first);
        check("missing_edge_lock_lost", status_first == 8'h09, $sformatf("status %b", status_first));

        // the window never comes back: the search waits for the acquisition time-out, and failed comes only
        // after the search
        wait_cycles_until_lock(2000);
        repeat (40) @(posedge ref_clk);
        check("locked_before_timeout", lock, "no lock");
        start_watch();
        @(negedge ref_clk) window_good = 1'b0;
        while (lock) @(posedge ref_clk);
        lost_cycle = cycle_count;
        while (!control.searching && cycle_count - lost_cycle < 1000) @(posedge ref_clk);
        search_cycle = cycle_count;
        check("search_after_timeout", control.searching && search_cycle - lost_cycle >= 256,
              $sformatf("search %0d cycles after the loss", search_cycle - lost_cycle));
        while (!error && cycle_count - lost_cycle < 2000) @(posedge ref_clk);
        check("failed_after_search", error && control.calibration_failed && search_seen,
              $sformatf("error %b search seen %b", error, search_seen));
        watching = 1'b0;

        // an open loop excursion, after which the window never comes back
        restart_from_reset();
        wait_cycles_until_lock(2000);
        repeat (40) @(posedge ref_clk);
        write_register(2'd1, 8'h04);
        repeat (20) @(posedge ref_clk);
        check("open_loop_clears_lock", !lock && !pfd_enable, $sformatf("lock %b pfd %b", lock, pfd_enable));
        start_watch();
        window_good = 1'b0;
        write_register(2'd1, 8'h00);
        lost_cycle = cycle_count;
        while (!error && cycle_count - lost_cycle < 2000) @(posedge ref_clk);
        watching = 1'b0;
        check("open_loop_search_before_failed", error && search_seen, $sformatf("error %b search seen %b", error,
                                                                               search_seen));

        $display("DONE %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
