`timescale 1ns / 1ps

module divide_write_test;

    logic       reset_b = 1'b0;
    logic [1:0] reg_address = 2'd3;
    `include "control_harness.svh"
    `include "loop_model.svh"

    pll_control control (.*);

    always #10 ref_clk = !ref_clk;

    // search steps as the sequencer numbers them
    localparam int RING_START = 0;
    localparam int BINARY = 1;
    localparam int CHECK = 2;
    localparam int PAIR_LOWER = 4;
    localparam int CLOSE = 5;

    // counting windows and the divider
    // the monitor reads the cycle just ended, before the sequencer's own update at the same edge
    int held_windows = 0;
    logic counting;

    assign counting = control.searching && control.search_step >= BINARY && control.search_step <= PAIR_LOWER;

    always @(posedge ref_clk) if (counting && divider_reset_b !== 1'b1) held_windows++;

    // n may change only with the divider held from the edge before to the edge after
    int n_changes = 0;
    int n_changes_running = 0;
    realtime divider_fell = 0.0;
    realtime n_changed = 0.0;

    always @(negedge divider_reset_b) divider_fell = $realtime;
    always @(n) begin
        if (reset_b === 1'b1 && $realtime > 0.0) begin
            n_changes++;
            n_changed = $realtime;
            if (divider_reset_b !== 1'b0 || $realtime - divider_fell < 10.0) begin
                n_changes_running++;
                if (n_changes_running <= 3) $display("n changed to %0d at %0.1f ns with the divider running", n,
                                                     $realtime);
            end
        end
    end
    always @(posedge divider_reset_b) begin
        if (n_changes > 0 && $realtime - n_changed < 10.0) begin
            n_changes_running++;
            $display("divider released %0.1f ns after n changed", $realtime - n_changed);
        end
    end

    // band and n at the first divider release after a mark
    int releases = 0;
    logic [3:0] band_at_release;
    logic [3:0] n_at_release;

    always @(posedge divider_reset_b) begin
        #1;
        if (releases == 0) begin
            band_at_release = band;
            n_at_release = n;
        end
        releases++;
    end

    // a write whose register edge is a given number of rising edges after the next one
    task automatic write_after(input int edges, input logic [1:0] address, input logic [7:0] data);
        repeat (edges) @(negedge ref_clk);
        reg_write = 1'b1;
        reg_address = address;
        reg_write_data = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_address = 2'd3;
    endtask

    task automatic cold_start();
        @(negedge ref_clk) reset_b = 1'b0;
        fb_stopped = 1'b0;
        window_good = 1'b1;
        #5 reset_b = 1'b1;
        bias_ok = 1'b1;
    endtask

    task automatic lock_at(input logic [7:0] divide);
        wait_cycles_until_lock(3000);
        if (n != divide[3:0]) begin
            write_register(2'd0, divide, 1'b1);
            repeat (4) @(posedge ref_clk);
            wait_cycles_until_lock(3000);
        end
        repeat (40) @(posedge ref_clk);
    endtask

    // check windows begun
    int checks = 0;

    always @(posedge ref_clk)
        if (control.searching && control.search_step == CHECK && control.window_cycle == 0) checks++;

    logic preset_seen;
    logic pfd_dropped;
    logic search_seen;
    logic binary_seen;
    logic [3:0] band_before;
    bit watching = 1'b0;

    always @(posedge ref_clk) begin
        if (watching) begin
            if (preset) preset_seen = 1'b1;
            if (!pfd_enable) pfd_dropped = 1'b1;
            if (control.searching) search_seen = 1'b1;
            if (control.searching && control.search_step == BINARY) binary_seen = 1'b1;
        end
    end

    task automatic start_watch();
        preset_seen = 1'b0;
        pfd_dropped = 1'b0;
        search_seen = 1'b0;
        binary_seen = 1'b0;
        watching = 1'b1;
    endtask

    initial begin
        #3 reset_b = 1'b0;
        #100 reset_b = 1'b1;
        bias_ok = 1'b1;

        // a write equal to the N in use
        lock_at(8'd10);
        check("locked_at_10", lock && n == 4'd10, $sformatf("lock %b n %0d", lock, n));
        band_before = band;
        start_watch();
        write_register(2'd0, 8'd10, 1'b1);
        repeat (60) @(posedge ref_clk);
        watching = 1'b0;
        check("equal_write_changes_nothing", lock && !preset_seen && !pfd_dropped && !search_seen
              && band == band_before && n == 4'd10,
              $sformatf("lock %b preset %b pfd dropped %b search %b band %0d n %0d", lock, preset_seen,
                        pfd_dropped, search_seen, band, n));

        // a held write cancelled by a write of the N in use, so the check under way is the only one
        checks = 0;
        write_register(2'd0, 8'd12, 1'b1);
        repeat (20) @(posedge ref_clk);
        write_register(2'd0, 8'd14, 1'b1);
        write_register(2'd0, 8'd12, 1'b1);
        wait_cycles_until_lock(3000);
        repeat (40) @(posedge ref_clk);
        reg_address = 2'd0;
        #1 check("held_write_of_n_in_use", lock && n == 4'd12 && reg_read_data == 8'd12 && checks == 1,
                 $sformatf("lock %b n %0d divide %0d, %0d checks", lock, n, reg_read_data, checks));
        reg_address = 2'd3;

        // a write at each ring start cycle of a cold start: no band was found yet, so a full search from
        // band 8 comes first
        for (int step = 0; step < 4; step++) begin
            cold_start();
            releases = 0;
            @(negedge ref_clk);
            while (!control.searching) @(negedge ref_clk);
            write_after(step, 2'd0, 8'd14);
            wait_cycles_until_lock(3000);
            repeat (4) @(posedge ref_clk);
            wait_cycles_until_lock(3000);
            check($sformatf("cold_write_at_step_%0d_searches", step),
                  band_at_release == 4'd8 && lock && n == 4'd14,
                  $sformatf("band %0d at the first window, lock %b n %0d", band_at_release, lock, n));
        end

        // standby during the search, then a write: the wake searches from band 8
        cold_start();
        @(negedge ref_clk);
        while (!(control.searching && control.search_step == BINARY && band != 4'd8)) @(negedge ref_clk);
        write_register(2'd1, 8'h01, 1'b1);
        repeat (10) @(posedge ref_clk);
        write_register(2'd0, 8'd14, 1'b1);
        repeat (10) @(posedge ref_clk);
        releases = 0;
        write_register(2'd1, 8'h00, 1'b1);
        wait_cycles_until_lock(3000);
        check("write_in_standby_from_search_searches", band_at_release == 4'd8 && n_at_release == 4'd14
              && lock && n == 4'd14, $sformatf("band %0d n %0d at the first window, lock %b n %0d",
                                               band_at_release, n_at_release, lock, n));

        // a second write around the first close cycle of a check: every window counts a running divider
        for (int offset = -2; offset <= 2; offset++) begin
            cold_start();
            lock_at(8'd10);
            held_windows = 0;
            write_register(2'd0, 8'd8, 1'b1);
            @(negedge ref_clk);
            while (!(control.searching && control.search_step == CHECK
                     && control.window_cycle == 7'(control.COUNT_SETTLE_CYCLES + 63))) @(negedge ref_clk);
            write_after(offset + 1, 2'd0, 8'd7);
            wait_cycles_until_lock(3000);
            repeat (4) @(posedge ref_clk);
            wait_cycles_until_lock(3000);
            check($sformatf("second_write_at_close_%0d", offset), held_windows == 0 && lock && n == 4'd7,
                  $sformatf("%0d window cycles with the divider held, lock %b n %0d", held_windows, lock, n));
        end

        // a prediction that fails to acquire leads to a search before failed
        cold_start();
        lock_at(8'd10);
        start_watch();
        window_good = 1'b0;
        write_register(2'd0, 8'd14, 1'b1);
        for (int cycle = 0; cycle < 3000 && !error; cycle++) @(posedge ref_clk);
        watching = 1'b0;
        check("failed_prediction_searches", error && binary_seen, $sformatf("error %b search %b", error,
                                                                           binary_seen));

        // the same after a write held in standby from lock
        cold_start();
        lock_at(8'd10);
        write_register(2'd1, 8'h01, 1'b1);
        repeat (10) @(posedge ref_clk);
        write_register(2'd0, 8'd14, 1'b1);
        start_watch();
        window_good = 1'b0;
        write_register(2'd1, 8'h00, 1'b1);
        for (int cycle = 0; cycle < 3000 && !error; cycle++) @(posedge ref_clk);
        watching = 1'b0;
        check("failed_prediction_after_standby_searches", error && binary_seen,
              $sformatf("error %b search %b", error, binary_seen));

        // a new N in manual band mode
        cold_start();
        lock_at(8'd10);
        write_register(2'd1, 8'h02, 1'b1);
        write_register(2'd0, 8'd7, 1'b1);
        wait_cycles_until_lock(3000);
        repeat (4) @(posedge ref_clk);
        wait_cycles_until_lock(3000);
        check("manual_band_write", lock && n == 4'd7, $sformatf("lock %b n %0d", lock, n));

        check("n_changes_with_divider_held", n_changes > 0 && n_changes_running == 0,
              $sformatf("%0d of %0d changes of n with the divider running", n_changes_running, n_changes));
        check("windows_count_running_divider", held_windows == 0,
              $sformatf("%0d window cycles with the divider held", held_windows));

        $display("DONE %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
