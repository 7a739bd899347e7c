`timescale 1ns / 1ps

module pll_control_cosim #(
    parameter int DIVIDE = 14,
    parameter int BAND = 8,
    parameter bit SEARCH = 1'b0
) (
    input  logic [4:0]  analog_in,
    output logic [15:0] analog_out
);

    localparam logic [7:0] MODE_MANUAL_BAND = 8'h02;

    logic       ref_clk;
    logic       reset_b;
    logic       fb;
    logic       in_window;
    logic       bias_ok;
    logic [3:0] band;
    logic [3:0] n;
    logic       run;
    logic       bias_enable;
    logic       pfd_enable;
    logic       pump_enable;
    logic       preset;
    logic       divider_reset_b;
    logic       lock;
    logic       error;
    logic       reg_write;
    logic [1:0] reg_address;
    logic [7:0] reg_write_data;
    logic [7:0] reg_read_data;

    // d_cosim takes one input and one output vector, so the ports are packed here, most significant bit
    // first in the node lists of the a-device
    assign {ref_clk, reset_b, fb, in_window, bias_ok} = analog_in;
    assign analog_out = {band, n, run, bias_enable, pfd_enable, pump_enable, preset, divider_reset_b, lock, error};

    pll_control control (
        .ref_clk(ref_clk),
        .reset_b(reset_b),
        .reg_write(reg_write),
        .reg_address(reg_address),
        .reg_write_data(reg_write_data),
        .reg_read_data(reg_read_data),
        .lock(lock),
        .error(error),
        .fb(fb),
        .in_window(in_window),
        .bias_ok(bias_ok),
        .band(band),
        .n(n),
        .run(run),
        .bias_enable(bias_enable),
        .pfd_enable(pfd_enable),
        .pump_enable(pump_enable),
        .preset(preset),
        .divider_reset_b(divider_reset_b)
    );

    // register writes after reset
    // driven from the falling edge so that pll_control takes each on a clean rising edge, starting on the
    // third falling edge to clear its reset synchroniser
    logic [2:0] write_step;

    always_ff @(negedge ref_clk or negedge reset_b) begin
        if (!reset_b) write_step <= '0;
        else if (write_step != 3'd7) write_step <= write_step + 3'd1;
    end

    always_comb begin
        reg_write = 1'b1;
        case (write_step)
            3'd3: begin
                reg_address = 2'd0;
                reg_write_data = 8'(DIVIDE);
            end
            // with SEARCH set the band comes from pll_control's own search
            3'd4: begin
                reg_write = !SEARCH;
                reg_address = 2'd1;
                reg_write_data = MODE_MANUAL_BAND;
            end
            3'd5: begin
                reg_write = !SEARCH;
                reg_address = 2'd2;
                reg_write_data = 8'(BAND);
            end
            default: begin
                reg_write = 1'b0;
                reg_address = 2'd3;
                reg_write_data = 8'd0;
            end
        endcase
    end

endmodule
