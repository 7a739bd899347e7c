`timescale 1ns / 1ps

module pll_control #(
    parameter logic [3:0] RESET_DIVIDE = 4'd10,
    parameter logic [3:0] RESET_BAND = 4'd8,
    parameter int BIAS_SETTLE_CYCLES = 4,
    parameter int RING_START_CYCLES = 4,
    // 16 cycles from run to the divider, so the pump and pfd are released 330 ns after run, once the ring's
    // gated bias and pump_bias with it have restarted (the pump bench's wake charge)
    parameter int WAKE_CYCLES = 16,
    parameter int LOCK_CYCLES = 32,
    parameter int UNLOCK_CYCLES = 8,
    parameter int COUNT_SETTLE_CYCLES = 16,
    parameter int ACQUIRE_WINDOWS = 8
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

    // a counting window of 64 reference cycles reads 64 fb edges when the ring is on target, whatever N
    localparam int WINDOW_CYCLES = 64;
    localparam logic [7:0] TARGET_COUNT = 8'd64;
    localparam int ACQUIRE_TIMEOUT_CYCLES = ACQUIRE_WINDOWS * LOCK_CYCLES;

    typedef enum logic [2:0] {
        RESET,
        BIAS_WAIT,
        SEARCH,
        ACQUIRE,
        LOCKED,
        STANDBY,
        FAILED
    } state_t;

    typedef enum logic [2:0] {
        RING_START,
        BINARY,
        CHECK,
        PAIR_UPPER,
        PAIR_LOWER,
        CLOSE
    } search_step_t;

    function automatic logic [3:0] gray_to_binary(input logic [3:0] gray);
        gray_to_binary = {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
    endfunction

    function automatic logic [3:0] binary_to_gray(input logic [3:0] binary);
        binary_to_gray = binary ^ (binary >> 1);
    endfunction

    function automatic logic [7:0] distance(input logic [7:0] count);
        distance = count > TARGET_COUNT ? count - TARGET_COUNT : TARGET_COUNT - count;
    endfunction

    // band for a new N: round((4 + band) * n_new / n_old) - 4, clamped to 0 to 15
    function automatic logic [3:0] predict_band(input logic [3:0] band_old, input logic [3:0] n_old,
                                                input logic [3:0] n_new);
        logic [9:0] numerator;
        logic [5:0] quotient;
        numerator = (10'(band_old) + 10'd4) * 10'(n_new) * 10'd2 + 10'(n_old);
        quotient = 6'(numerator / (10'(n_old) * 10'd2));
        if (quotient < 6'd4) predict_band = 4'd0;
        else if (quotient > 6'd19) predict_band = 4'd15;
        else predict_band = 4'(quotient - 6'd4);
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

    // fb edge counter
    // reset is released while the ring is stopped, so fb is still and the release is safe in this domain
    logic [3:0] fb_gray;

    always_ff @(posedge fb or negedge reset_sync_b) begin
        if (!reset_sync_b) fb_gray <= '0;
        else fb_gray <= binary_to_gray(gray_to_binary(fb_gray) + 4'd1);
    end

    // fb count in the ref_clk domain
    // fb edges land near the rising edge of ref_clk in lock, so the count and in_window are read on the
    // falling edge, half a cycle away from any change
    logic [3:0] fb_gray_meta;
    logic [3:0] fb_gray_sync;
    logic [3:0] fb_count_last;
    logic [3:0] fb_count_delta;
    logic       window_sample;
    logic       window_aligned;
    logic       count_match;

    assign fb_count_delta = gray_to_binary(fb_gray_sync) - fb_count_last;
    assign count_match = fb_count_delta == 4'd1;

    always_ff @(negedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) begin
            fb_gray_meta <= '0;
            fb_gray_sync <= '0;
            fb_count_last <= '0;
            window_sample <= 1'b0;
            window_aligned <= 1'b0;
        end else begin
            fb_gray_meta <= fb_gray;
            fb_gray_sync <= fb_gray_meta;
            fb_count_last <= gray_to_binary(fb_gray_sync);
            window_sample <= in_window;
            window_aligned <= window_sample;
        end
    end

    // register writes
    logic write_divide;
    logic write_mode;
    logic read_status;
    logic divide_in_range;

    assign write_divide = reg_write && reg_address == ADDRESS_DIVIDE;
    assign write_mode = reg_write && reg_address == ADDRESS_MODE;
    assign read_status = !reg_write && reg_address == ADDRESS_STATUS;
    assign divide_in_range = reg_write_data >= 8'd7 && reg_write_data <= 8'd14;

    // sequencer
    state_t       state;
    search_step_t search_step;
    logic [3:0]   divide;
    logic [3:0]   band_code;
    logic [3:0]   pending_divide;
    logic         pending;
    logic         standby;
    logic         manual_band;
    logic         open_loop;
    logic         divide_error;
    logic         frequency_change;
    logic         loop_closed;
    logic         hold_filter;
    logic         lock_lost;
    logic         search_after_wake;
    logic         retry_search;
    logic         band_found;
    logic         start_check;
    logic         apply_divide;
    logic [3:0]   divide_next;
    logic [4:0]   step_count;
    logic [6:0]   window_cycle;
    logic [7:0]   window_count;
    logic [1:0]   search_bit;
    logic [7:0]   slow_count;
    logic [3:0]   pair_band;
    logic [7:0]   lower_count;
    logic [7:0]   upper_count;
    logic [8:0]   acquire_cycles;
    logic         close_loop;
    logic         window_done;
    logic [8:0]   count_wide;
    logic [7:0]   count_sum;
    logic         ring_running;
    logic         take_divide;
    logic         too_slow;

    assign close_loop = loop_closed && !open_loop;
    assign ring_running = state == SEARCH || state == ACQUIRE || state == LOCKED || state == FAILED;
    assign count_wide = {1'b0, window_count} + {5'd0, fb_count_delta};
    assign count_sum = count_wide[8] ? 8'hff : count_wide[7:0];
    assign window_done = window_cycle == 7'(COUNT_SETTLE_CYCLES + WINDOW_CYCLES - 1);

    // a trial above a band already read too slow cannot count fewer edges than it did, unless the divider
    // drops pulses, so such a trial is taken as too fast and the search does not run to band 15
    assign too_slow = count_sum < TARGET_COUNT && count_sum >= slow_count;

    // a valid divide write is taken at once before the ring runs, and once it runs it is held until the
    // sequencer is locked, failed or at a ring start
    assign take_divide = pending && (state == LOCKED || state == FAILED);
    assign apply_divide = state == SEARCH && !standby && search_step == RING_START && pending && !divider_reset_b;
    assign divide_next = apply_divide ? pending_divide : divide;

    always_ff @(posedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) begin
            state <= RESET;
            search_step <= RING_START;
            divide <= RESET_DIVIDE;
            band_code <= RESET_BAND;
            pending_divide <= RESET_DIVIDE;
            pending <= 1'b0;
            standby <= 1'b0;
            manual_band <= 1'b0;
            open_loop <= 1'b0;
            divide_error <= 1'b0;
            frequency_change <= 1'b0;
            bias_enable <= 1'b0;
            run <= 1'b0;
            divider_reset_b <= 1'b0;
            loop_closed <= 1'b0;
            hold_filter <= 1'b0;
            lock_lost <= 1'b0;
            search_after_wake <= 1'b0;
            retry_search <= 1'b0;
            band_found <= 1'b0;
            start_check <= 1'b0;
            step_count <= '0;
            window_cycle <= '0;
            window_count <= '0;
            search_bit <= 2'd3;
            slow_count <= '0;
            pair_band <= '0;
            lower_count <= '0;
            upper_count <= '0;
            acquire_cycles <= '0;
        end else begin
            frequency_change <= 1'b0;
            if (close_loop) hold_filter <= 1'b0;

            // lock_lost has been on the read port for a whole cycle when the status address is seen here
            if (read_status) lock_lost <= 1'b0;

            case (state)
                RESET: begin
                    bias_enable <= 1'b1;
                    step_count <= '0;
                    state <= BIAS_WAIT;
                end

                BIAS_WAIT: begin
                    if (!bias_ok_sync[1]) begin
                        step_count <= '0;
                    end else if (step_count == 5'(BIAS_SETTLE_CYCLES - 1)) begin
                        step_count <= '0;
                        run <= 1'b1;
                        start_check <= 1'b0;
                        search_step <= RING_START;
                        search_bit <= 2'd3;
                        slow_count <= '0;
                        state <= SEARCH;
                    end else begin
                        step_count <= step_count + 1'b1;
                    end
                end

                // counting band search with the filter preset to vmid
                SEARCH: begin
                    if (standby) begin
                        hold_filter <= 1'b1;
                        search_after_wake <= 1'b1;
                        state <= STANDBY;
                    end else begin
                        hold_filter <= 1'b0;
                        case (search_step)
                            // a held write is applied once the divider is held, and the wait starts again,
                            // so n never changes while the divider loads its modulus
                            RING_START: begin
                                divider_reset_b <= 1'b0;
                                if (apply_divide) begin
                                    pending <= 1'b0;
                                    divide <= pending_divide;
                                    step_count <= '0;
                                    band_found <= 1'b0;
                                    start_check <= band_found && !manual_band;
                                    if (band_found && !manual_band)
                                        band_code <= predict_band(band_code, divide, pending_divide);
                                end else if (divider_reset_b) begin
                                    step_count <= '0;
                                end else if (step_count == 5'(RING_START_CYCLES - 1)) begin
                                    step_count <= '0;
                                    divider_reset_b <= !manual_band;
                                    window_cycle <= '0;
                                    window_count <= '0;
                                    if (manual_band) begin
                                        search_step <= CLOSE;
                                    end else if (start_check) begin
                                        retry_search <= 1'b1;
                                        search_step <= CHECK;
                                    end else begin
                                        band_code <= 4'b1000;
                                        band_found <= 1'b0;
                                        search_bit <= 2'd3;
                                        slow_count <= '0;
                                        search_step <= BINARY;
                                    end
                                end else begin
                                    step_count <= step_count + 1'b1;
                                end
                            end

                            BINARY, CHECK, PAIR_UPPER, PAIR_LOWER: begin
                                if (window_cycle >= 7'(COUNT_SETTLE_CYCLES)) window_count <= count_sum;

                                if (!window_done) begin
                                    window_cycle <= window_cycle + 1'b1;
                                end else if (count_sum == 8'd0) begin
                                    // a window with no fb edge is a dead divider, not a slow ring, so the
                                    // search stops in failed rather than climbing to band 15
                                    window_cycle <= '0;
                                    window_count <= '0;
                                    band_found <= 1'b0;
                                    state <= FAILED;
                                end else begin
                                    window_cycle <= '0;
                                    window_count <= '0;

                                    case (search_step)
                                        BINARY: begin
                                            if (too_slow) slow_count <= count_sum;
                                            if (search_bit != 2'd0) begin
                                                band_code[search_bit] <= too_slow;
                                                band_code[search_bit - 1'b1] <= 1'b1;
                                                search_bit <= search_bit - 1'b1;
                                            end else if (too_slow) begin
                                                pair_band <= band_code;
                                                lower_count <= count_sum;
                                                if (band_code == 4'd15) begin
                                                    band_found <= 1'b1;
                                                    search_step <= CLOSE;
                                                end else begin
                                                    band_code <= band_code + 1'b1;
                                                    search_step <= PAIR_UPPER;
                                                end
                                            end else begin
                                                pair_band <= band_code - 1'b1;
                                                upper_count <= count_sum;
                                                band_code <= band_code - 1'b1;
                                                search_step <= PAIR_LOWER;
                                            end
                                        end

                                        CHECK: begin
                                            if (count_sum < TARGET_COUNT && band_code != 4'd15) begin
                                                pair_band <= band_code;
                                                lower_count <= count_sum;
                                                band_code <= band_code + 1'b1;
                                                search_step <= PAIR_UPPER;
                                            end else if (count_sum > TARGET_COUNT && band_code != 4'd0) begin
                                                pair_band <= band_code - 1'b1;
                                                upper_count <= count_sum;
                                                band_code <= band_code - 1'b1;
                                                search_step <= PAIR_LOWER;
                                            end else begin
                                                band_found <= 1'b1;
                                                search_step <= CLOSE;
                                            end
                                        end

                                        // keep the nearer of the pair, and the lower where the upper
                                        // does not count more edges than the lower
                                        default: begin
                                            if (search_step == PAIR_UPPER) begin
                                                if (count_sum > lower_count
                                                    && distance(count_sum) < distance(lower_count))
                                                    band_code <= pair_band + 1'b1;
                                                else
                                                    band_code <= pair_band;
                                            end else begin
                                                if (upper_count > count_sum
                                                    && distance(upper_count) < distance(count_sum))
                                                    band_code <= pair_band + 1'b1;
                                                else
                                                    band_code <= pair_band;
                                            end
                                            band_found <= 1'b1;
                                            search_step <= CLOSE;
                                        end
                                    endcase
                                end
                            end

                            // a write held during the search goes back to the ring start, to be checked from
                            // the band just found, and otherwise the divider restarts for the loop, which closes
                            // on the next cycle
                            default: begin
                                if (pending) begin
                                    step_count <= '0;
                                    start_check <= band_found && !manual_band;
                                    search_step <= RING_START;
                                end else if (divider_reset_b) begin
                                    divider_reset_b <= 1'b0;
                                end else begin
                                    divider_reset_b <= 1'b1;
                                    loop_closed <= 1'b1;
                                    acquire_cycles <= '0;
                                    state <= ACQUIRE;
                                end
                            end
                        endcase
                    end
                end

                ACQUIRE: begin
                    if (standby) begin
                        loop_closed <= 1'b0;
                        hold_filter <= 1'b1;
                        search_after_wake <= 1'b0;
                        state <= STANDBY;
                    end else if (!loop_closed) begin
                        // wake: ring start, then the divider restarts on this rising edge and the pfd and
                        // pump follow on the falling edge
                        if (step_count == 5'(WAKE_CYCLES - 1)) begin
                            step_count <= '0;
                            divider_reset_b <= 1'b1;
                            loop_closed <= 1'b1;
                            acquire_cycles <= '0;
                        end else begin
                            step_count <= step_count + 1'b1;
                        end
                    end else if (lock && !frequency_change) begin
                        retry_search <= 1'b0;
                        band_found <= 1'b1;
                        state <= LOCKED;
                    end else if (close_loop && !manual_band) begin
                        if (acquire_cycles == 9'(ACQUIRE_TIMEOUT_CYCLES - 1)) begin
                            acquire_cycles <= '0;
                            if (retry_search) begin
                                retry_search <= 1'b0;
                                loop_closed <= 1'b0;
                                search_step <= BINARY;
                                band_found <= 1'b0;
                                band_code <= 4'b1000;
                                search_bit <= 2'd3;
                                slow_count <= '0;
                                window_cycle <= '0;
                                window_count <= '0;
                                state <= SEARCH;
                            end else begin
                                loop_closed <= 1'b0;
                                band_found <= 1'b0;
                                state <= FAILED;
                            end
                        end else begin
                            acquire_cycles <= acquire_cycles + 1'b1;
                        end
                    end
                end

                LOCKED, FAILED: begin
                    if (standby) begin
                        loop_closed <= 1'b0;
                        hold_filter <= 1'b1;
                        search_after_wake <= state == FAILED;
                        state <= STANDBY;
                    end else if (take_divide) begin
                        loop_closed <= 1'b0;
                        frequency_change <= 1'b1;
                        step_count <= '0;
                        start_check <= band_found && !manual_band;
                        search_step <= RING_START;
                        state <= SEARCH;
                    end else if (state == LOCKED) begin
                        if (open_loop) begin
                            acquire_cycles <= '0;
                            retry_search <= !manual_band;
                            state <= ACQUIRE;
                        end else if (!lock) begin
                            // a lost lock re-acquires in its band from the filter as it stands, so a supply step
                            // never sends the running tile through a search from band 8
                            lock_lost <= 1'b1;
                            acquire_cycles <= '0;
                            retry_search <= !manual_band;
                            state <= ACQUIRE;
                        end
                    end
                end

                // the ring and divider stop one cycle after entry, once the falling edge has tri-stated the
                // pump and ended any preset
                STANDBY: begin
                    step_count <= '0;
                    if (!pfd_enable && !pump_enable && !preset) begin
                        run <= 1'b0;
                        divider_reset_b <= 1'b0;
                    end
                    if (!standby) begin
                        run <= 1'b1;
                        if (search_after_wake || pending) begin
                            search_after_wake <= 1'b0;
                            retry_search <= 1'b0;
                            start_check <= 1'b0;
                            search_step <= RING_START;
                            state <= SEARCH;
                        end else begin
                            retry_search <= 1'b1;
                            state <= ACQUIRE;
                        end
                    end
                end

                default: state <= RESET;
            endcase

            // registers
            // a write in the same cycle as a sequencer step wins, so it is placed after the sequencer
            if (write_divide) begin
                if (!divide_in_range) begin
                    divide_error <= 1'b1;
                end else begin
                    divide_error <= 1'b0;
                    if (ring_running || state == STANDBY) begin
                        pending_divide <= reg_write_data[3:0];
                        pending <= reg_write_data[3:0] != divide_next;
                    end else begin
                        divide <= reg_write_data[3:0];
                        pending_divide <= reg_write_data[3:0];
                    end
                end
            end

            if (write_mode) begin
                standby <= reg_write_data[0];
                manual_band <= reg_write_data[1];
                open_loop <= reg_write_data[2];
            end

            if (reg_write && reg_address == ADDRESS_BAND && manual_band) begin
                band_code <= reg_write_data[3:0];
                band_found <= 1'b0;
            end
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

    // lock detector
    // each cycle is judged two falling edges after it ends, so the enable is delayed to match and no cycle
    // from before the pfd release is counted
    logic [1:0] enable_delay;
    logic [5:0] good_cycles;
    logic [3:0] outside_cycles;

    always_ff @(negedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) enable_delay <= 2'b00;
        else enable_delay <= {enable_delay[0], pfd_enable};
    end

    always_ff @(negedge ref_clk or negedge reset_sync_b) begin
        if (!reset_sync_b) begin
            lock <= 1'b0;
            good_cycles <= '0;
            outside_cycles <= '0;
        end else if (!close_loop || !pfd_enable || !enable_delay[1] || frequency_change) begin
            lock <= 1'b0;
            good_cycles <= '0;
            outside_cycles <= '0;
        end else if (!lock) begin
            outside_cycles <= '0;
            if (!count_match || !window_aligned) begin
                good_cycles <= '0;
            end else if (good_cycles == 6'(LOCK_CYCLES - 1)) begin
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
                if (outside_cycles == 4'(UNLOCK_CYCLES - 1)) begin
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
            ADDRESS_DIVIDE: reg_read_data = {4'd0, pending_divide};
            ADDRESS_MODE: reg_read_data = {5'd0, open_loop, manual_band, standby};
            ADDRESS_BAND: reg_read_data = {4'd0, band_code};
            ADDRESS_STATUS: reg_read_data = {4'd0, lock_lost, calibration_failed, searching, lock};
        endcase
    end

endmodule
