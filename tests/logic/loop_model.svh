    // loop model
    // fb follows the reference 0.5 ns late while the divider runs, and in_window settles 1 ns after the edge
    logic fb_stopped = 1'b0;
    logic window_good = 1'b1;

    always @(posedge ref_clk) begin
        #0.5 if (divider_reset_b === 1'b1 && !fb_stopped) fb = 1'b1;
        #0.5 in_window = window_good;
        #2 fb = 1'b0;
    end

    task automatic wait_cycles_until_lock(input int cycles);
        for (int cycle = 0; cycle < cycles && !lock; cycle++) @(posedge ref_clk);
    endtask

    task automatic restart_from_reset();
        @(negedge ref_clk) reset_b = 1'b0;
        fb_stopped = 1'b0;
        window_good = 1'b1;
        #5 reset_b = 1'b1;
        bias_ok = 1'b1;
    endtask
