`timescale 1ns / 1ps

module pll_control #(
    parameter logic [3:0] RESET_DIVIDE = 4'd10,
    parameter logic [3:0] RESET_BAND = 4'd8,
    parameter int BIAS_SETTLE_CYCLES = 4,
    parameter int RING_START_CYCLES = 4,
    parameter int LOCK_CYCLES = 32,
    parameter int UNLOCK_CYCLES = 8
) (
    input  logic       ref_clk,
    input  logic       reset_b,
    input  logic       reg_write,
    input  logic [1:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,
    output logic       lock,
    output logic       error,
    input  logic       fb,
    input  logic       in_window,
    input  logic       bias_ok,
    output logic [3:0] band,
    output logic [3:0] n,
    output logic       run,
    output logic       bias_enable,
    output logic       pfd_enable,
    output logic       pump_enable,
    output logic       preset,
    output logic       divider_reset_b
);

    localparam logic [1:0] ADDRESS_DIVIDE = 2'd0;
    localparam logic [1:0] ADDRESS_MODE = 2'd1;
    localparam logic [1:0] ADDRESS_BAND = 2'd2;
    localparam logic [1:0] ADDRESS_STATUS = 2'd3;

    typedef enum logic [2:0] {
        RESET,
        BIAS_WAIT,
        SEARCH,
        ACQUIRE,
        LOCKED,
        STANDBY,
        FAILED
    } state_t;

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        gray_to_binary = {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
    endfunction

    function automatic logic [3:0] binary_to_gray(input logic [3:0] binary);
        binary_to_gray = binary ^ (binary >> 1);
    endfunction

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_sync_b;

    always_ff @(posedge ref_clk or negedge reset_b) begin
        if (!reset_b) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_sync_b = reset_sync[1];

    // bias_ok synchroniser
    logic [1:0] bias_ok_sync;

    always_ff @(posedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) bias_ok_sync <= 2'b00;
        else bias_ok_sync <= {bias_ok_sync[0], bias_ok};
    end

    // registers
    logic [3:0] divide;
    logic [3:0] band_code;
    logic       standby;
    logic       manual_band;
    logic       open_loop;
    logic       divide_error;
    logic       frequency_change;
    logic       write_divide;
    logic       divide_in_range;

    assign write_divide = reg_write && reg_address == ADDRESS_DIVIDE;
    assign divide_in_range = reg_write_data >= 8'd7 && reg_write_data <= 8'd14;

    always_ff @(posedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) begin
            divide <= RESET_DIVIDE;
            band_code <= RESET_BAND;
            standby <= 1'b0;
            manual_band <= 1'b0;
            open_loop <= 1'b0;
            divide_error <= 1'b0;
            frequency_change <= 1'b0;
        end else begin
            frequency_change <= 1'b0;

            if (write_divide) begin
                if (divide_in_range) begin
                    divide <= reg_write_data[3:0];
                    divide_error <= 1'b0;
                    frequency_change <= 1'b1;
                end else begin
                    divide_error <= 1'b1;
                end
            end

            if (reg_write && reg_address == ADDRESS_MODE) begin
                standby <= reg_write_data[0];
                manual_band <= reg_write_data[1];
                open_loop <= reg_write_data[2];
            end

            if (reg_write && reg_address == ADDRESS_BAND && manual_band)
                band_code <= reg_write_data[3:0];
        end
    end

    // sequencer
    state_t state;
    logic [4:0] step_count;
    logic       loop_running;
    logic       hold_filter;
    logic       lock_lost;
    logic       close_loop;

    assign close_loop = loop_running && !open_loop;

    always_ff @(posedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) begin
            state <= RESET;
            step_count <= '0;
            bias_enable <= 1'b0;
            run <= 1'b0;
            divider_reset_b <= 1'b0;
            loop_running <= 1'b0;
            hold_filter <= 1'b0;
            lock_lost <= 1'b0;
        end else begin
            if (frequency_change) lock_lost <= 1'b0;
            if (close_loop) hold_filter <= 1'b0;

            case (state)
                RESET: begin
                    bias_enable <= 1'b1;
                    step_count <= '0;
                    state <= BIAS_WAIT;
                end

                BIAS_WAIT: begin
                    if (!bias_ok_sync[1]) begin
                        step_count <= '0;
                    end else if (step_count == BIAS_SETTLE_CYCLES - 1) begin
                        step_count <= '0;
                        run <= 1'b1;
                        state <= ACQUIRE;
                    end else begin
                        step_count <= step_count + 1'b1;
                    end
                end

                ACQUIRE: begin
                    if (standby) begin
                        run <= 1'b0;
                        divider_reset_b <= 1'b0;
                        loop_running <= 1'b0;
                        hold_filter <= 1'b1;
                        state <= STANDBY;
                    end else if (!loop_running) begin
                        if (step_count == RING_START_CYCLES - 1) begin
                            step_count <= '0;
                            divider_reset_b <= 1'b1;
                            loop_running <= 1'b1;
                        end else begin
                            step_count <= step_count + 1'b1;
                        end
                    end else if (lock && !frequency_change) begin
                        state <= LOCKED;
                    end
                end

                LOCKED: begin
                    if (standby) begin
                        run <= 1'b0;
                        divider_reset_b <= 1'b0;
                        loop_running <= 1'b0;
                        hold_filter <= 1'b1;
                        state <= STANDBY;
                    end else if (open_loop || frequency_change) begin
                        state <= ACQUIRE;
                    end else if (!lock) begin
                        lock_lost <= 1'b1;
                        state <= ACQUIRE;
                    end
                end

                STANDBY: begin
                    step_count <= '0;
                    if (!standby) begin
                        run <= 1'b1;
                        state <= ACQUIRE;
                    end
                end

                default: state <= RESET;
            endcase
        end
    end

    // loop enables on the falling edge
    // the divider restarts on a rising edge and gives its first fb edge near the next rising edge, so the pfd
    // and pump are released half a cycle after the restart to catch that first reference edge
    always_ff @(negedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) begin
            pfd_enable <= 1'b0;
            pump_enable <= 1'b0;
            preset <= 1'b1;
        end else begin
            pfd_enable <= close_loop;
            pump_enable <= close_loop;
            preset <= !close_loop && !hold_filter;
        end
    end

    // fb edge counter
    // reset is released while the ring is stopped, so fb is still and the release is safe in this domain
    logic [3:0] fb_gray;

    always_ff @(posedge fb or negedge reset_sync_b) begin
        if (!reset_sync_b) fb_gray <= '0;
        else fb_gray <= binary_to_gray(gray_to_binary(fb_gray) + 4'd1);
    end

    // lock detector
    // fb edges land near the rising edge of ref_clk in lock, so the count and in_window are read on the
    // falling edge, half a cycle away from any change. in_window is steady by then and takes a single flop.
    // each cycle is judged two falling edges after it ends, so the enable is delayed to match and no cycle
    // from before the pfd release is counted.
    logic [3:0] fb_gray_meta;
    logic [3:0] fb_gray_sync;
    logic [3:0] fb_count_last;
    logic [3:0] fb_count_delta;
    logic       window_sample;
    logic       window_aligned;
    logic       count_match;
    logic [1:0] enable_delay;
    logic [5:0] good_cycles;
    logic [3:0] outside_cycles;

    assign fb_count_delta = gray_to_binary(fb_gray_sync) - fb_count_last;
    assign count_match = fb_count_delta == 4'd1;

    always_ff @(negedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) begin
            fb_gray_meta <= '0;
            fb_gray_sync <= '0;
            fb_count_last <= '0;
            window_sample <= 1'b0;
            window_aligned <= 1'b0;
            enable_delay <= 2'b00;
        end else begin
            fb_gray_meta <= fb_gray;
            fb_gray_sync <= fb_gray_meta;
            fb_count_last <= gray_to_binary(fb_gray_sync);
            window_sample <= in_window;
            window_aligned <= window_sample;
            enable_delay <= {enable_delay[0], pfd_enable};
        end
    end

    always_ff @(negedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) begin
            lock <= 1'b0;
            good_cycles <= '0;
            outside_cycles <= '0;
        end else if (!pfd_enable || !enable_delay[1] || frequency_change) begin
            lock <= 1'b0;
            good_cycles <= '0;
            outside_cycles <= '0;
        end else if (!lock) begin
            outside_cycles <= '0;
            if (!count_match || !window_aligned) begin
                good_cycles <= '0;
            end else if (good_cycles == LOCK_CYCLES - 1) begin
                good_cycles <= '0;
                lock <= 1'b1;
            end else begin
                good_cycles <= good_cycles + 1'b1;
            end
        end else begin
            good_cycles <= '0;
            if (!count_match) begin
                outside_cycles <= '0;
                lock <= 1'b0;
            end else if (!window_aligned) begin
                if (outside_cycles == UNLOCK_CYCLES - 1) begin
                    outside_cycles <= '0;
                    lock <= 1'b0;
                end else begin
                    outside_cycles <= outside_cycles + 1'b1;
                end
            end else begin
                outside_cycles <= '0;
            end
        end
    end

    // outputs and read-back
    logic searching;
    logic calibration_failed;

    assign searching = state == SEARCH;
    assign calibration_failed = state == FAILED;
    assign n = divide;
    assign band = band_code;
    assign error = divide_error || calibration_failed;

    always_comb begin
        case (reg_address)
            ADDRESS_DIVIDE: reg_read_data = {4'd0, divide};
            ADDRESS_MODE: reg_read_data = {5'd0, open_loop, manual_band, standby};
            ADDRESS_BAND: reg_read_data = {4'd0, band_code};
            ADDRESS_STATUS: reg_read_data = {4'd0, lock_lost, calibration_failed, searching, lock};
        endcase
    end

endmodule
