`timescale 1ns / 1ps

module standby_order_test;

    logic       reset_b = 1'b0;
    logic [1:0] reg_address = 2'd3;
    `include "control_harness.svh"
    `include "loop_model.svh"

    pll_control control (.*);

    always #10 ref_clk = !ref_clk;

    // last edge of each output
    realtime pump_fell = 0.0;
    realtime pfd_fell = 0.0;
    realtime run_fell = 0.0;
    realtime divider_fell = 0.0;
    realtime preset_fell = 0.0;
    realtime run_rose = 0.0;
    realtime divider_rose = 0.0;
    realtime pump_rose = 0.0;
    realtime pfd_rose = 0.0;

    always @(negedge pump_enable) pump_fell = $realtime;
    always @(negedge pfd_enable) pfd_fell = $realtime;
    always @(negedge run) run_fell = $realtime;
    always @(negedge divider_reset_b) divider_fell = $realtime;
    always @(negedge preset) preset_fell = $realtime;
    always @(posedge run) run_rose = $realtime;
    always @(posedge divider_reset_b) divider_rose = $realtime;
    always @(posedge pump_enable) pump_rose = $realtime;
    always @(posedge pfd_enable) pfd_rose = $realtime;

    function automatic logic on_rising_edge(input realtime moment);
        return moment > 0.0 && $rtoi(moment) % 20 == 10 && moment == $floor(moment);
    endfunction

    // pump and pfd low at least one edge before the ring and the divider stop
    task automatic check_entry(input string name);
        realtime loop_open;
        write_register(2'd1, 8'h01, 1'b1);
        repeat (4) @(posedge ref_clk);
        #1 loop_open = pump_fell > pfd_fell ? pump_fell : pfd_fell;
        check(name, !run && !divider_reset_b && !pump_enable && !pfd_enable && run_fell - loop_open >= 10.0
              && divider_fell - loop_open >= 10.0,
              $sformatf("pump and pfd low from %0.1f ns, run fell at %0.1f ns, divider at %0.1f ns", loop_open,
                        run_fell, divider_fell));
    endtask

    // run, then the divider on a later rising edge, then the pfd and pump on the falling edge after it,
    // at least 330 ns after run, once the ring's gated bias (and pump_bias with it) has restarted
    task automatic check_wake(input string name);
        write_register(2'd1, 8'h00, 1'b1);
        for (int cycle = 0; cycle < 100 && !pfd_enable; cycle++) @(posedge ref_clk);
        #1 check(name, pfd_enable && pump_enable && on_rising_edge(run_rose) && on_rising_edge(divider_rose)
                 && divider_rose > run_rose && pfd_rose - divider_rose == 10.0 && pump_rose == pfd_rose
                 && pfd_rose - run_rose >= 330.0,
                 $sformatf("run rose at %0.1f ns, divider at %0.1f ns, pfd at %0.1f ns, pump at %0.1f ns",
                           run_rose, divider_rose, pfd_rose, pump_rose));
    endtask

    initial begin
        #3 reset_b = 1'b0;
        #100 reset_b = 1'b1;
        bias_ok = 1'b1;

        // from lock, and the wake into acquisition
        wait_cycles_until_lock(2000);
        repeat (10) @(posedge ref_clk);
        check("locked", lock, "no lock");
        check_entry("entry_from_lock");
        repeat (20) @(posedge ref_clk);
        check_wake("wake_from_lock");

        // during acquisition
        restart_from_reset();
        @(posedge pfd_enable);
        repeat (5) @(posedge ref_clk);
        check("acquiring", pfd_enable && !lock, "not acquiring");
        check_entry("entry_from_acquisition");
        repeat (20) @(posedge ref_clk);
        check_wake("wake_from_acquisition");

        // during the wake itself, before the pfd release
        write_register(2'd1, 8'h01, 1'b1);
        repeat (20) @(posedge ref_clk);
        write_register(2'd1, 8'h00, 1'b1);
        @(posedge run);
        check_entry("entry_during_wake");
        repeat (20) @(posedge ref_clk);
        check_wake("wake_after_wake");

        // during the search, where the pump is off and the preset ends first
        restart_from_reset();
        @(negedge ref_clk);
        while (!(control.searching && divider_reset_b)) @(negedge ref_clk);
        repeat (30) @(posedge ref_clk);
        check_entry("entry_from_search");
        check("search_preset_ends_first", !preset && run_fell - preset_fell >= 10.0,
              $sformatf("preset %b, fell at %0.1f ns, run at %0.1f ns", preset, preset_fell, run_fell));

        // in failed, where the filter is preset
        restart_from_reset();
        fb_stopped = 1'b1;
        for (int cycle = 0; cycle < 2000 && !error; cycle++) @(posedge ref_clk);
        check("failed", error && preset, $sformatf("error %b preset %b", error, preset));
        check_entry("entry_from_failed");
        check("failed_preset_ends_first", !preset && run_fell - preset_fell >= 10.0,
              $sformatf("preset %b, fell at %0.1f ns, run at %0.1f ns", preset, preset_fell, run_fell));

        $display("DONE %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
