`timescale 1ns / 1ps

module divider_fault_test;

    logic       reset_b = 1'b0;
    logic [1:0] reg_address = 2'd3;
    `include "control_harness.svh"
    `include "loop_model.svh"

    pll_control control (.*);

    always #10 ref_clk = !ref_clk;

    logic [3:0] band_highest;
    logic [3:0] band_at_stop;
    logic       lock_in_failed;

    always @(posedge ref_clk) if (band > band_highest) band_highest = band;
    always @(posedge lock) if (reg_read_data[2]) lock_in_failed = 1'b1;

    task automatic wait_failed(input int cycles);
        for (int cycle = 0; cycle < cycles && !reg_read_data[2]; cycle++) @(posedge ref_clk);
    endtask

    // failed parks the clock: the ring runs, the loop is open and the filter is preset to vmid
    task automatic check_parked(input string name, input logic [3:0] band_kept);
        #1 check(name, reg_read_data[2] && error && !lock && run && !pfd_enable && !pump_enable && preset
                 && band == band_kept,
                 $sformatf("status %b error %b lock %b run %b pfd %b pump %b preset %b band %0d, kept %0d",
                           reg_read_data, error, lock, run, pfd_enable, pump_enable, preset, band, band_kept));
    endtask

    initial begin
        #3 reset_b = 1'b0;

        // fb dead from the start: the first window of the search reads no edge
        fb_stopped = 1'b1;
        #100 reset_b = 1'b1;
        bias_ok = 1'b1;
        band_highest = 4'd0;
        wait_failed(2000);
        check("dead_in_search_fails", reg_read_data[2], $sformatf("status %b", reg_read_data));
        check("dead_in_search_no_step_up", band_highest == 4'd8, $sformatf("highest band %0d", band_highest));
        check_parked("dead_in_search_parked", 4'd8);

        // fb stops in lock: re-acquisition, then a search whose first window reads no edge
        restart_from_reset();
        wait_cycles_until_lock(2000);
        check("lock_before_stop", lock, "no lock");
        band_at_stop = band;
        band_highest = band;
        fb_stopped = 1'b1;
        wait_failed(3000);
        check("dead_in_lock_no_step_up", band_highest <= 4'd8, $sformatf("highest band %0d", band_highest));
        check_parked("dead_in_lock_parked", band);

        // fb stops once the loop closes after the search
        restart_from_reset();
        @(posedge pfd_enable);
        band_at_stop = band;
        fb_stopped = 1'b1;
        wait_failed(2000);
        check_parked("dead_in_acquisition_parked", band_at_stop);

        // the parked loop stays open and never flags lock, whatever in_window does
        lock_in_failed = 1'b0;
        fb_stopped = 1'b0;
        repeat (200) @(posedge ref_clk);
        check("no_lock_in_failed", !lock_in_failed && !lock, "lock flagged in failed");
        check_parked("failed_holds_parked", band_at_stop);

        $display("DONE %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
