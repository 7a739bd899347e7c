    logic       ref_clk = 1'b0;
    logic       reg_write = 1'b0;
    logic [7:0] reg_write_data = 8'd0;
    logic [7:0] reg_read_data;
    logic       lock;
    logic       error;
    logic       fb = 1'b0;
    logic       in_window = 1'b0;
    logic       bias_ok = 1'b0;
    logic [3:0] band;
    logic [3:0] n;
    logic       run;
    logic       bias_enable;
    logic       pfd_enable;
    logic       pump_enable;
    logic       preset;
    logic       divider_reset_b;

    int passed = 0;
    int failed = 0;

    task automatic check(input string name, input logic condition, input string detail);
        if (condition === 1'b1) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // a write takes one reference cycle; park leaves the address on status for reads that follow
    task automatic write_register(input logic [1:0] address, input logic [7:0] data, input bit park = 1'b0);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_address = address;
        reg_write_data = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
        if (park) reg_address = 2'd3;
    endtask
