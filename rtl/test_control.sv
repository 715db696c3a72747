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

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_meta  <= 2'b00;
            test_sync  <= 2'b00;
            start_meta <= 1'b0;
            start_sync <= 1'b0;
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

    logic [3:0] select_target;

    always_comb begin
        case (mode)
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

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            pass <= 1'b0;
        else
            pass <= ~(high_sync | low_sync);
    end

endmodule
