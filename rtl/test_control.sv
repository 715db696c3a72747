// ----------------------------------------------------------------------------
// test_control.sv  test mode decode, synchronisers and switch selects
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module test_control (
    input  logic       clk,
    input  logic       en,
    input  logic       ready,
    input  logic [1:0] test,
    input  logic       start,
    input  logic       comp_high,
    input  logic       comp_low,
    output logic       sel_in,
    output logic       sel_vcm,
    output logic       sel_mirror,
    output logic       sel_bus,
    output logic       pass
);

    // Select order in the registers: {bus, mirror, vcm, in}
    localparam logic [3:0] SELECT_NORMAL = 4'b0001;
    localparam logic [3:0] SELECT_OFFSET = 4'b0010;
    localparam logic [3:0] SELECT_MIRROR = 4'b0110;
    localparam logic [3:0] SELECT_BUS    = 4'b1001;

    // Self-test sequencer states
    localparam logic [2:0] STATE_IDLE   = 3'd0;
    localparam logic [2:0] STATE_OFFSET = 3'd1;
    localparam logic [2:0] STATE_MIRROR = 3'd2;
    localparam logic [2:0] STATE_BUS    = 3'd3;
    localparam logic [2:0] STATE_FRAME  = 3'd4;
    localparam logic [2:0] STATE_HOLD   = 3'd5;

    localparam logic [7:0] SETTLE_CYCLES = 8'd128;
    localparam logic [3:0] PHASE_LAST    = 4'd15;
    localparam logic [3:0] FRAME_LAST    = 4'd4;

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------

    // The reset is asserted at once, with or without a clock, and released
    // two clocks later through its own synchroniser, so that no flip-flop
    // leaves reset on an edge that it cannot meet.
    logic reset_request_n;
    logic reset_meta_n;
    logic reset_n;

    assign reset_request_n = en & ready;

    always_ff @(posedge clk or negedge reset_request_n) begin
        if (!reset_request_n) begin
            reset_meta_n <= 1'b0;
            reset_n      <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_n      <= reset_meta_n;
        end
    end

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] test_meta;
    logic [1:0] test_sync;
    logic       start_meta;
    logic       start_sync;
    logic       high_meta;
    logic       high_sync;
    logic       low_meta;
    logic       low_sync;

    // START resets high, so that a START held high through reset gives no
    // edge and no self-test.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_meta  <= 2'b00;
            test_sync  <= 2'b00;
            start_meta <= 1'b1;
            start_sync <= 1'b1;
            high_meta  <= 1'b0;
            high_sync  <= 1'b0;
            low_meta   <= 1'b0;
            low_sync   <= 1'b0;
        end else begin
            test_meta  <= test;
            test_sync  <= test_meta;
            start_meta <= start;
            start_sync <= start_meta;
            high_meta  <= comp_high;
            high_sync  <= high_meta;
            low_meta   <= comp_low;
            low_sync   <= low_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Mode decode
    // ------------------------------------------------------------------------

    // The two code bits are synchronised separately and can land one clock
    // apart. A new code is taken only when two successive samples agree, to
    // avoid passing through a third mode on the way.
    logic [1:0] test_previous;
    logic [1:0] mode;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_previous <= 2'b00;
            mode          <= 2'b00;
        end else begin
            test_previous <= test_sync;
            if (test_sync == test_previous)
                mode <= test_sync;
        end
    end

    // TEST is still decoded during a self-test, so that the selects go
    // straight to the present code when the sequence ends.
    logic [2:0] state;
    logic [1:0] mode_applied;
    logic [3:0] select_target;

    always_comb begin
        case (state)
            STATE_OFFSET: mode_applied = 2'b01;
            STATE_MIRROR: mode_applied = 2'b10;
            STATE_BUS:    mode_applied = 2'b11;
            default:      mode_applied = mode;
        endcase
    end

    always_comb begin
        case (mode_applied)
            2'b00:   select_target = SELECT_NORMAL;
            2'b01:   select_target = SELECT_OFFSET;
            2'b10:   select_target = SELECT_MIRROR;
            default: select_target = SELECT_BUS;
        endcase
    end

    // ------------------------------------------------------------------------
    // Break-before-make
    // ------------------------------------------------------------------------

    // Switches that must open are opened first, and the new ones close on
    // the next clock, so sel_in and sel_vcm are never high together.
    logic [3:0] select;
    logic [3:0] select_next;

    always_comb begin
        if ((select & ~select_target) != 4'b0000)
            select_next = select & select_target;
        else
            select_next = select_target;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            select <= SELECT_NORMAL;
        else
            select <= select_next;
    end

    assign sel_in     = select[0];
    assign sel_vcm    = select[1];
    assign sel_mirror = select[2];
    assign sel_bus    = select[3];

    // ------------------------------------------------------------------------
    // Window result
    // ------------------------------------------------------------------------

    // An unknown HIGH or LOW in simulation reads as a failed window, so that
    // PASS stays 0 rather than X while the comparator is not yet driven.
    logic window_ok;

    always_comb begin
        if (!high_sync && !low_sync)
            window_ok = 1'b1;
        else
            window_ok = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Self-test sequencer
    // ------------------------------------------------------------------------

    logic       start_previous;
    logic       start_edge;
    logic [7:0] settle_count;
    logic       settled;

    assign start_edge = start_sync & ~start_previous;
    assign settled    = (settle_count == SETTLE_CYCLES);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_previous <= 1'b1;
            settle_count   <= 8'd0;
        end else begin
            start_previous <= start_sync;
            if (!settled)
                settle_count <= settle_count + 8'd1;
        end
    end

    // Each forced mode lasts 16 clocks, and its window result is taken on
    // the last one.
    logic [3:0] step;
    logic       result_offset;
    logic       result_mirror;
    logic       result_bus;
    logic       frame_bit;

    // The first frame bit, a 0, leaves with the last bus-mode clock, so the
    // frame state sends the other five.
    always_comb begin
        case (step)
            4'd0:    frame_bit = 1'b0;
            4'd1:    frame_bit = 1'b1;
            4'd2:    frame_bit = result_offset;
            4'd3:    frame_bit = result_mirror;
            default: frame_bit = result_bus;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= STATE_IDLE;
            step          <= 4'd0;
            result_offset <= 1'b0;
            result_mirror <= 1'b0;
            result_bus    <= 1'b0;
            pass          <= 1'b0;
        end else begin
            case (state)
                STATE_IDLE: begin
                    if (start_edge && settled) begin
                        state <= STATE_OFFSET;
                        step  <= 4'd0;
                        pass  <= 1'b0;
                    end else begin
                        pass  <= window_ok;
                    end
                end

                STATE_OFFSET: begin
                    step <= step + 4'd1;
                    pass <= 1'b0;
                    if (step == PHASE_LAST) begin
                        result_offset <= window_ok;
                        state         <= STATE_MIRROR;
                    end
                end

                STATE_MIRROR: begin
                    step <= step + 4'd1;
                    pass <= 1'b0;
                    if (step == PHASE_LAST) begin
                        result_mirror <= window_ok;
                        state         <= STATE_BUS;
                    end
                end

                STATE_BUS: begin
                    step <= step + 4'd1;
                    pass <= 1'b0;
                    if (step == PHASE_LAST) begin
                        result_bus <= window_ok;
                        state      <= STATE_FRAME;
                    end
                end

                STATE_FRAME: begin
                    step <= step + 4'd1;
                    pass <= frame_bit;
                    if (step == FRAME_LAST)
                        state <= STATE_HOLD;
                end

                default: begin
                    if (start_sync) begin
                        pass  <= result_offset & result_mirror & result_bus;
                    end else begin
                        state <= STATE_IDLE;
                        pass  <= window_ok;
                    end
                end
            endcase
        end
    end

endmodule
