// ----------------------------------------------------------------------------
// test_control_reset.sv  reset test of test_control with unknown inputs
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module test_control_reset;

    logic       clk;
    logic       en;
    logic       ready;
    logic [1:0] test;
    logic       start;
    logic       comp_high;
    logic       comp_low;

    wire        sel_in;
    wire        sel_vcm;
    wire        sel_mirror;
    wire        sel_bus;
    wire        pass;

    test_control dut (
        .clk        (clk),
        .en         (en),
        .ready      (ready),
        .test       (test),
        .start      (start),
        .comp_high  (comp_high),
        .comp_low   (comp_low),
        .sel_in     (sel_in),
        .sel_vcm    (sel_vcm),
        .sel_mirror (sel_mirror),
        .sel_bus    (sel_bus),
        .pass       (pass)
    );

    integer unknowns = 0;
    integer samples  = 0;
    string  stage    = "";

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic sample();
        logic [4:0] outputs;
        integer     bit_index;
        integer     found;

        outputs = {pass, sel_bus, sel_mirror, sel_vcm, sel_in};
        found   = 0;
        for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                found = found + 1;
        samples = samples + 1;
        if (found != 0) begin
            unknowns = unknowns + found;
            $display("unknown output at %0d ns (%s): pass, bus, mirror, vcm, in %b",
                     $time, stage, outputs);
        end
    endtask

    task automatic inputs_to(input logic level);
        test      = {level, level};
        start     = level;
        comp_high = level;
        comp_low  = level;
    endtask

    // 10 MHz clock for a number of cycles, sampled in each low half
    task automatic run_clock(input integer count);
        repeat (count) begin
            #50 clk = 1'b1;
            #50 clk = 1'b0;
            sample();
        end
    endtask

    // ------------------------------------------------------------------------
    // One pass with the other inputs at one unknown level
    // ------------------------------------------------------------------------

    task automatic reset_pass(input logic level, input string name);
        // EN and READY low together, no clock edge
        stage = {name, ", EN and READY low, no clock"};
        clk = 1'b0;
        inputs_to(level);
        #20;
        en    = 1'b0;
        ready = 1'b0;
        #5 sample();
        #200 sample();

        // clock unknown, then running, still in reset
        stage = {name, ", in reset, clock unknown"};
        clk = level;
        #100 sample();
        clk = 1'b0;
        #100 sample();
        stage = {name, ", in reset, clock running"};
        run_clock(10);

        // released with the clock running
        stage = {name, ", released"};
        #20 en = 1'b1;
        #100 ready = 1'b1;
        #5 sample();
        run_clock(300);

        // from a running state: EN low alone, then READY low alone
        stage = {name, ", EN low, READY unknown, no clock"};
        #20 en = 1'b0;
        ready = level;
        #5 sample();
        run_clock(5);
        stage = {name, ", released again"};
        ready = 1'b1;
        #20 en = 1'b1;
        run_clock(200);
        stage = {name, ", READY low, EN unknown, no clock"};
        #20 ready = 1'b0;
        en = level;
        #5 sample();
        run_clock(5);
        stage = {name, ", released once more"};
        en = 1'b1;
        #20 ready = 1'b1;
        run_clock(200);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // The first pass starts from the power-on state, every register unknown.
    // The second starts from a known self-test in progress, with EN and
    // READY dropped mid-sequence.
    initial begin
        reset_pass(1'bx, "inputs X");
        reset_pass(1'bz, "inputs Z");

        stage = "self-test under way";
        inputs_to(1'b0);
        run_clock(140);
        #20 start = 1'b1;
        run_clock(30);
        reset_pass(1'bx, "inputs X mid-self-test");

        $display("samples taken: %0d", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
