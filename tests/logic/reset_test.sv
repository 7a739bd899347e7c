`timescale 1ns / 1ps

module reset_test;

    logic       reset_b = 1'b1;
    logic [1:0] reg_address = 2'd0;
    `include "control_harness.svh"

    int unknown_samples = 0;
    logic preset_seen = 1'b0;
    logic [7:0] band_read;
    logic [7:0] mode_read;
    logic [7:0] status_read;
    logic [3:0] band_before;
    bit watching = 1'b0;

    pll_control control (.*);

    always #10 ref_clk = !ref_clk;

    // loop model
    // fb follows the reference 0.5 ns late while the divider runs, and in_window is high
    always @(posedge ref_clk) begin
        #0.5 if (divider_reset_b === 1'b1) fb = 1'b1;
        #0.5 in_window = 1'b1;
        #2 fb = 1'b0;
    end

    // unknown watch on every output, sampled each nanosecond
    logic [27:0] outputs;

    assign outputs = {reg_read_data, lock, error, band, n, run, bias_enable, pfd_enable, pump_enable, preset,
                      divider_reset_b};

    always #1 begin
        if (watching && $isunknown(outputs)) begin
            unknown_samples++;
            if (unknown_samples <= 5) $display("unknown output at %0.1f ns: %b", $realtime, outputs);
        end
    end

    always @(posedge preset) preset_seen = 1'b1;

    // edge times at standby entry and wake
    realtime run_fell = 0.0;
    realtime run_rose = 0.0;
    realtime pump_fell = 0.0;
    realtime pump_rose = 0.0;

    always @(negedge run) run_fell = $realtime;
    always @(posedge run) run_rose = $realtime;
    always @(negedge pump_enable) pump_fell = $realtime;
    always @(posedge pump_enable) pump_rose = $realtime;


    task automatic wait_lock(input int cycles);
        for (int cycle = 0; cycle < cycles && !lock; cycle++) @(posedge ref_clk);
    endtask

    task automatic check_reset_values(input string name);
        logic [7:0] divide_read;
        logic [7:0] mode_read;
        logic [7:0] band_read;
        logic [7:0] status_read;
        reg_address = 2'd0;
        #0.1 divide_read = reg_read_data;
        reg_address = 2'd1;
        #0.1 mode_read = reg_read_data;
        reg_address = 2'd2;
        #0.1 band_read = reg_read_data;
        reg_address = 2'd3;
        #0.1 status_read = reg_read_data;
        check(name,
              !bias_enable && !run && !pfd_enable && !pump_enable && preset && !divider_reset_b && !lock && !error
              && n == 4'd10 && band == 4'd8 && divide_read == 8'd10 && mode_read == 8'd0 && band_read == 8'd8
              && status_read == 8'd0,
              $sformatf("outputs %b registers %h %h %h %h", outputs, divide_read, mode_read, band_read,
                        status_read));
    endtask

    initial begin
        // power up with the flops unknown, then reset
        #3 reset_b = 1'b0;
        #1 watching = 1'b1;
        #1 check_reset_values("reset_values_in_reset");

        #100 reset_b = 1'b1;
        repeat (2) @(posedge ref_clk);
        #1 check_reset_values("reset_values_after_release");

        // start-up with the bias coming up late, then the band search
        repeat (10) @(posedge ref_clk);
        check("bias_enabled_first", bias_enable && !run, $sformatf("bias_enable %b run %b", bias_enable, run));
        bias_ok = 1'b1;
        repeat (20) @(posedge ref_clk);
        reg_address = 2'd3;
        #1 status_read = reg_read_data;
        check("search_after_bias", run && divider_reset_b && !pfd_enable && !pump_enable && preset
              && status_read == 8'h02, $sformatf("outputs %b status %b", outputs, status_read));
        wait_lock(1000);
        check("loop_running", run && divider_reset_b && pfd_enable && pump_enable && !preset,
              $sformatf("outputs %b", outputs));
        check("locks_with_model_loop", lock, "no lock");

        // register block
        write_register(2'd0, 8'd6);
        repeat (2) @(posedge ref_clk);
        #1 check("divide_6_refused", n == 4'd10 && error && lock, $sformatf("n %0d error %b", n, error));
        // the new n follows one cycle after the divider is held
        write_register(2'd0, 8'd7);
        repeat (3) @(posedge ref_clk);
        #1 check("divide_7_starts_check", n == 4'd7 && !error && !lock && preset,
                 $sformatf("n %0d error %b lock %b preset %b", n, error, lock, preset));
        write_register(2'd0, 8'd15);
        #1 check("divide_15_refused", n == 4'd7 && error, $sformatf("n %0d error %b", n, error));
        write_register(2'd0, 8'd30);
        #1 check("divide_30_refused", n == 4'd7 && error, $sformatf("n %0d error %b", n, error));
        write_register(2'd0, 8'd14);
        reg_address = 2'd0;
        #1 check("divide_14_held_in_search", n == 4'd7 && !error && reg_read_data == 8'd14,
                 $sformatf("n %0d error %b read %h", n, error, reg_read_data));
        wait_lock(1000);
        repeat (2) @(posedge ref_clk);
        wait_lock(1000);
        #1 check("divide_14_taken", n == 4'd14 && !error && lock, $sformatf("n %0d error %b", n, error));
        band_before = band;
        write_register(2'd2, band_before + 8'd1);
        #1 check("band_refused_outside_manual", band == band_before, $sformatf("band %0d", band));
        write_register(2'd1, 8'h02);
        write_register(2'd2, 8'd3);
        reg_address = 2'd2;
        #1 band_read = reg_read_data;
        reg_address = 2'd1;
        #1 mode_read = reg_read_data;
        check("band_taken_in_manual", band == 4'd3 && band_read == 8'd3 && mode_read == 8'h02,
              $sformatf("band %0d read %h mode %h", band, band_read, mode_read));
        write_register(2'd3, 8'hff);
        reg_address = 2'd1;
        #1 mode_read = reg_read_data;
        reg_address = 2'd3;
        #1 status_read = reg_read_data;
        check("status_read_only", n == 4'd14 && band == 4'd3 && mode_read == 8'h02 && !error
              && (status_read & 8'hfe) == 8'd0, $sformatf("n %0d band %0d mode %h status %b", n, band, mode_read,
              status_read));

        // standby and wake
        repeat (60) @(posedge ref_clk);
        check("locked_before_standby", lock, "no lock");
        write_register(2'd1, 8'h03);
        repeat (3) @(posedge ref_clk);
        reg_address = 2'd3;
        #1 status_read = reg_read_data;
        check("standby_outputs", !run && !divider_reset_b && !pfd_enable && !pump_enable && !preset && bias_enable
              && !lock && n == 4'd14 && band == 4'd3 && status_read == 8'd0,
              $sformatf("outputs %b status %b", outputs, status_read));
        check("standby_pump_before_ring", pump_fell > 0.0 && pump_fell < run_fell,
              $sformatf("pump_enable fell at %0.1f ns, run at %0.1f ns", pump_fell, run_fell));
        preset_seen = 1'b0;
        write_register(2'd1, 8'h02);
        repeat (60) @(posedge ref_clk);
        check("wake_without_preset", !preset_seen && run && pfd_enable && lock,
              $sformatf("preset seen %b outputs %b", preset_seen, outputs));
        check("wake_ring_before_pump", run_rose > run_fell && pump_rose - run_rose >= 80.0,
              $sformatf("run rose at %0.1f ns, pump_enable at %0.1f ns", run_rose, pump_rose));

        // standby during a search, then a fresh search on wake
        write_register(2'd1, 8'h00);
        write_register(2'd0, 8'd12);
        repeat (30) @(posedge ref_clk);
        reg_address = 2'd3;
        #1 status_read = reg_read_data;
        check("check_search_after_write", status_read[1] && preset && !pfd_enable && n == 4'd12,
              $sformatf("outputs %b status %b", outputs, status_read));
        write_register(2'd1, 8'h01);
        repeat (3) @(posedge ref_clk);
        reg_address = 2'd3;
        #1 status_read = reg_read_data;
        check("standby_from_search", !run && !divider_reset_b && !pfd_enable && !preset && status_read == 8'd0
              && n == 4'd12, $sformatf("outputs %b status %b", outputs, status_read));
        write_register(2'd1, 8'h00);
        repeat (8) @(posedge ref_clk);
        reg_address = 2'd3;
        #1 status_read = reg_read_data;
        check("search_on_wake", run && status_read[1] && preset, $sformatf("outputs %b status %b", outputs,
              status_read));
        wait_lock(1000);
        check("lock_after_wake_search", lock && n == 4'd12 && !error, $sformatf("outputs %b", outputs));

        // asynchronous reset while running
        repeat (50) @(posedge ref_clk);
        #5 reset_b = 1'b0;
        #1 check_reset_values("reset_values_while_running");
        #50 reset_b = 1'b1;
        repeat (100) @(posedge ref_clk);

        watching = 1'b0;
        check("no_unknown_outputs", unknown_samples == 0, $sformatf("%0d unknown samples", unknown_samples));
        $display("unknown_samples = %0d", unknown_samples);
        $display("DONE %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
