// ----------------------------------------------------------------------------
// test_control_bench.sv  self-checking bench of test_control
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module test_control_bench;

    localparam logic [3:0] SELECT_NORMAL = 4'b0001;
    localparam logic [3:0] SELECT_OFFSET = 4'b0010;
    localparam logic [3:0] SELECT_MIRROR = 4'b0110;
    localparam logic [3:0] SELECT_BUS    = 4'b1001;

    logic       clk = 1'b0;
    logic       en;
    logic       ready;
    logic [1:0] test      = 2'b00;
    logic       start     = 1'b0;
    logic       comp_high = 1'b0;
    logic       comp_low  = 1'b0;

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

    // 10 MHz
    always #50 clk = ~clk;

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    integer failures = 0;
    integer checks   = 0;
    string  case_name = "power-up";

    task automatic fail(input string message);
        failures = failures + 1;
        $display("check failed at %0d ns (%s): %s", $time, case_name, message);
    endtask

    function automatic logic [3:0] selects_of(input logic [1:0] code);
        case (code)
            2'b00:   return SELECT_NORMAL;
            2'b01:   return SELECT_OFFSET;
            2'b10:   return SELECT_MIRROR;
            default: return SELECT_BUS;
        endcase
    endfunction

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // The model counts clocks. Its self-test is a count of clocks since the
    // sequence began (model_run, -1 when idle), and every output follows
    // from that count and the samples taken on the way.
    integer     model_release;
    integer     model_clocks;
    integer     model_run;
    integer     model_runs_begun;
    logic [2:0] model_start;
    logic [1:0] model_test [0:2];
    logic [1:0] model_high;
    logic [1:0] model_low;
    logic [3:1] model_result;
    logic [1:0] model_mode;
    logic [3:0] model_select;
    logic       model_pass;

    task automatic model_reset();
        model_release = 0;
        model_clocks  = 0;
        model_run     = -1;
        model_start   = 3'b111;
        model_test[0] = 2'b00;
        model_test[1] = 2'b00;
        model_test[2] = 2'b00;
        model_high    = 2'b00;
        model_low     = 2'b00;
        model_result  = 3'b000;
        model_mode    = 2'b00;
        model_select  = SELECT_NORMAL;
        model_pass    = 1'b0;
    endtask

    task automatic model_clock();
        logic       live;
        logic       start_rise;
        logic [1:0] applied;
        logic [3:0] target;
        integer     next;

        // reset synchroniser
        if (model_release < 2) begin
            model_release = model_release + 1;
            return;
        end

        live       = !(model_high[1] || model_low[1]);
        start_rise = model_start[1] && !model_start[2];

        // selects, from the mode applied before this edge
        if (model_run >= 0 && model_run < 48)
            applied = 2'(1 + model_run / 16);
        else
            applied = model_mode;
        target = selects_of(applied);
        if ((model_select & ~target) != 4'b0000)
            model_select = model_select & target;
        else
            model_select = target;

        // sequence and PASS
        if (model_run < 0) begin
            if (start_rise && model_clocks >= 128) begin
                model_run        = 0;
                model_runs_begun = model_runs_begun + 1;
                model_pass       = 1'b0;
            end else begin
                model_pass = live;
            end
        end else begin
            next = model_run + 1;
            if (next == 16) model_result[1] = live;
            if (next == 32) model_result[2] = live;
            if (next == 48) model_result[3] = live;

            if (next < 50)
                model_pass = 1'b0;
            else if (next == 50)
                model_pass = 1'b1;
            else if (next <= 53)
                model_pass = model_result[next - 50];
            else if (model_start[1]) begin
                model_pass = &model_result;
                next       = 54;
            end else begin
                model_pass = live;
                next       = -1;
            end
            model_run = next;
        end

        // TEST decode
        if (model_test[1] == model_test[2])
            model_mode = model_test[1];

        // input samples
        model_test[2] = model_test[1];
        model_test[1] = model_test[0];
        model_test[0] = test;
        model_start   = {model_start[1:0], start};
        model_high    = {model_high[0], comp_high};
        model_low     = {model_low[0], comp_low};
        if (model_clocks < 1000)
            model_clocks = model_clocks + 1;
    endtask

    initial begin
        model_runs_begun = 0;
        model_reset();
    end

    always @(en or ready)
        if (!(en && ready))
            model_reset();

    always @(posedge clk)
        if (en && ready)
            model_clock();

    // ------------------------------------------------------------------------
    // Checks against the model
    // ------------------------------------------------------------------------

    logic checking = 1'b0;

    task automatic compare(input string output_name, input logic actual, input logic expected);
        checks = checks + 1;
        if (actual !== expected)
            fail($sformatf("%s is %b, model %b", output_name, actual, expected));
    endtask

    always @(negedge clk) begin
        if (checking) begin
            compare("sel_in",     sel_in,     model_select[0]);
            compare("sel_vcm",    sel_vcm,    model_select[1]);
            compare("sel_mirror", sel_mirror, model_select[2]);
            compare("sel_bus",    sel_bus,    model_select[3]);
            compare("pass",       pass,       model_pass);
        end
    end

    // break-before-make, at every change
    always @(sel_in or sel_vcm)
        if (checking && sel_in === 1'b1 && sel_vcm === 1'b1)
            fail("sel_in and sel_vcm high together");

    // ------------------------------------------------------------------------
    // Comparator stand-in
    // ------------------------------------------------------------------------

    // When enabled, HIGH and LOW follow the selects 40 ns after each edge:
    // the window result wanted for the mode that the selects show, failed
    // through HIGH, LOW or both in turn. Normal mode gives a random result.
    logic       stub_on     = 1'b0;
    logic [3:1] stub_result = 3'b111;
    integer     stub_style  = 0;
    integer     stub_seed   = 7;
    logic [1:0] stub_shown;
    logic       stub_window_ok;

    always @(posedge clk) begin
        if (stub_on) begin
            #40;
            if (sel_bus)
                stub_shown = 2'b11;
            else if (sel_mirror)
                stub_shown = 2'b10;
            else if (sel_vcm)
                stub_shown = 2'b01;
            else
                stub_shown = 2'b00;

            if (stub_shown == 2'b00)
                stub_window_ok = ($random(stub_seed) % 4) != 0;
            else
                stub_window_ok = stub_result[stub_shown];

            comp_high = !stub_window_ok && (stub_style % 3 != 1);
            comp_low  = !stub_window_ok && (stub_style % 3 != 0);
        end
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    // Inputs change 30 ns after a rising edge, as a tester drives them.
    task automatic after_edge();
        @(posedge clk);
        #30;
    endtask

    task automatic clocks(input integer count);
        repeat (count) @(posedge clk);
    endtask

    // Raises EN, then READY a clock later if it is low, and returns 30 ns
    // after the edge that releases the reset.
    task automatic enable();
        after_edge();
        en = 1'b1;
        if (!ready) begin
            after_edge();
            ready = 1'b1;
        end
        after_edge();
        after_edge();
    endtask

    task automatic check_reset_outputs();
        #1;
        checks = checks + 1;
        if ({sel_bus, sel_mirror, sel_vcm, sel_in} !== SELECT_NORMAL || pass !== 1'b0)
            fail($sformatf("outputs %b %b not at reset without a clock",
                           {sel_bus, sel_mirror, sel_vcm, sel_in}, pass));
    endtask

    // Drops EN (0) or READY (1) at once, away from the edges.
    task automatic drop_enable(input integer which, input integer low_clocks);
        #10;
        if (which == 0)
            en = 1'b0;
        else
            ready = 1'b0;
        check_reset_outputs();
        clocks(low_clocks);
        #30;
        if (which == 0)
            en = 1'b1;
        else
            ready = 1'b1;
    endtask

    task automatic expect_no_run(input integer count);
        repeat (count) begin
            @(negedge clk);
            checks = checks + 1;
            if (sel_vcm !== 1'b0)
                fail("self-test running where START must be ignored");
        end
    endtask

    task automatic wait_settled();
        clocks(140);
    endtask

    // ------------------------------------------------------------------------
    // Self-test with explicit checks
    // ------------------------------------------------------------------------

    // START rises 30 ns after the next edge, so the edge after it is C, the
    // first to sample START high. START falls after high_clocks clocks
    // (never when high_clocks > 56). With watch set, the forced modes and
    // the frame are checked against the specification as well as the model.
    task automatic self_test(input logic [3:1] wanted, input integer high_clocks,
                             input logic watch);
        integer     k;
        logic [3:0] shown;

        stub_on     = 1'b1;
        stub_result = wanted;
        after_edge();
        start = 1'b1;
        @(posedge clk);
        for (k = 1; k <= 56; k = k + 1) begin
            @(posedge clk);
            #30;
            if (k == high_clocks)
                start = 1'b0;
            #20;
            if (watch) begin
                shown = {sel_bus, sel_mirror, sel_vcm, sel_in};
                checks = checks + 1;
                if (k == 10 && shown !== SELECT_OFFSET)
                    fail($sformatf("selects %b at C+10, offset mode expected", shown));
                if (k == 26 && shown !== SELECT_MIRROR)
                    fail($sformatf("selects %b at C+26, mirror mode expected", shown));
                if (k == 42 && shown !== SELECT_BUS)
                    fail($sformatf("selects %b at C+42, bus mode expected", shown));
                if (k >= 2 && k <= 51 && pass !== 1'b0)
                    fail($sformatf("pass %b at C+%0d, 0 expected", pass, k));
                if (k == 52 && pass !== 1'b1)
                    fail($sformatf("frame bit 3 is %b, 1 expected", pass));
                if (k == 53 && pass !== wanted[1])
                    fail($sformatf("frame bit r01 is %b, %b expected", pass, wanted[1]));
                if (k == 54 && pass !== wanted[2])
                    fail($sformatf("frame bit r10 is %b, %b expected", pass, wanted[2]));
                if (k == 55 && pass !== wanted[3])
                    fail($sformatf("frame bit r11 is %b, %b expected", pass, wanted[3]));
                if (k == 56 && high_clocks > 56 && pass !== &wanted)
                    fail($sformatf("held pass %b, %b expected", pass, &wanted));
            end
        end
    endtask

    task automatic end_self_test();
        after_edge();
        start = 1'b0;
        clocks(6);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic case_modes();
        integer from;
        integer to;

        case_name = "mode codes";
        for (from = 0; from < 4; from = from + 1) begin
            for (to = 0; to < 4; to = to + 1) begin
                if (from != to) begin
                    after_edge();
                    test = 2'(from);
                    clocks(8);
                    after_edge();
                    test = 2'(to);
                    clocks(8);
                end
            end
        end

        // bits that land one clock apart, and a code seen once
        case_name = "mode skew";
        after_edge();
        test = 2'b00;
        clocks(6);
        after_edge();
        test[1] = 1'b1;
        after_edge();
        test[0] = 1'b1;
        clocks(6);
        after_edge();
        test[0] = 1'b0;
        after_edge();
        test[1] = 1'b0;
        clocks(6);
        after_edge();
        test = 2'b10;
        after_edge();
        test = 2'b00;
        clocks(6);
        after_edge();
        test = 2'b01;
        after_edge();
        test = 2'b11;
        clocks(6);
        after_edge();
        test = 2'b00;
        clocks(6);
    endtask

    task automatic case_results();
        integer combination;

        case_name = "window results";
        for (combination = 0; combination < 8; combination = combination + 1) begin
            stub_style = combination;
            self_test(3'(combination), 70, 1'b1);
            end_self_test();
        end

        // failures through HIGH, LOW and both in each mode
        case_name = "failure styles";
        for (combination = 0; combination < 3; combination = combination + 1) begin
            stub_style = combination;
            self_test(3'b000, 70, 1'b1);
            end_self_test();
        end
    endtask

    task automatic case_second_self_test();
        case_name = "second self-test";
        self_test(3'b111, 60, 1'b1);
        after_edge();
        start = 1'b0;
        after_edge();
        after_edge();
        start = 1'b1;
        after_edge();
        after_edge();
        start = 1'b0;
        clocks(70);

        // START falls during the run: idle at C+56
        case_name = "start falls during run";
        self_test(3'b011, 5, 1'b1);
        clocks(10);
        self_test(3'b110, 53, 1'b1);
        clocks(10);
        self_test(3'b101, 56, 1'b1);
        clocks(10);

        // rising edges inside a run are ignored
        case_name = "start pulses during run";
        fork
            self_test(3'b111, 3, 1'b1);
            begin
                clocks(20);
                #30 start = 1'b1;
                clocks(4);
                #30 start = 1'b0;
                clocks(20);
                #30 start = 1'b1;
                clocks(3);
                #30 start = 1'b0;
            end
        join
        clocks(10);

        // a new edge straight after the run, as START falls and rises
        case_name = "restart after run";
        self_test(3'b001, 58, 1'b1);
        after_edge();
        start = 1'b0;
        self_test(3'b100, 70, 1'b1);
        end_self_test();
    endtask

    task automatic case_test_during_run();
        case_name = "TEST during run";
        after_edge();
        test = 2'b10;
        clocks(6);
        fork
            self_test(3'b101, 70, 1'b1);
            begin
                clocks(12);
                #30 test = 2'b00;
                clocks(15);
                #30 test = 2'b11;
                clocks(20);
                #30 test = 2'b01;
            end
        join
        end_self_test();

        // a code that changes on the clocks around the end of the run
        fork
            self_test(3'b111, 70, 1'b1);
            begin
                clocks(48);
                #30 test = 2'b10;
                clocks(1);
                #30 test = 2'b00;
            end
        join
        end_self_test();
        after_edge();
        test = 2'b00;
        clocks(6);
    endtask

    task automatic case_start_through_reset();
        case_name = "START held through reset";
        after_edge();
        en    = 1'b0;
        ready = 1'b0;
        check_reset_outputs();
        start = 1'b1;
        clocks(5);
        enable();
        expect_no_run(200);
        after_edge();
        start = 1'b0;
        expect_no_run(10);
        self_test(3'b111, 4, 1'b1);
        clocks(10);
    endtask

    task automatic case_start_in_window();
        // held from inside the window
        case_name = "START held inside the window";
        after_edge();
        en = 1'b0;
        check_reset_outputs();
        clocks(3);
        enable();
        clocks(40);
        #30 start = 1'b1;
        expect_no_run(200);
        after_edge();
        start = 1'b0;
        expect_no_run(10);

        // pulses of one to four clocks inside the window
        case_name = "START pulsed inside the window";
        after_edge();
        ready = 1'b0;
        check_reset_outputs();
        clocks(3);
        enable();
        clocks(10);
        #30 start = 1'b1;
        clocks(1);
        #30 start = 1'b0;
        clocks(30);
        #30 start = 1'b1;
        clocks(4);
        #30 start = 1'b0;
        clocks(50);
        #30 start = 1'b1;
        clocks(2);
        #30 start = 1'b0;
        clocks(25);
        #30 start = 1'b1;
        clocks(3);
        #30 start = 1'b0;
        expect_no_run(60);
        self_test(3'b110, 4, 1'b1);
        clocks(10);
    endtask

    // The first allowed C is the 127th edge after the one that releases the
    // reset. One clock earlier the edge is ignored.
    task automatic case_first_allowed();
        case_name = "START one clock early";
        after_edge();
        en = 1'b0;
        check_reset_outputs();
        clocks(3);
        enable();
        clocks(124);
        fork
            begin
                after_edge();
                start = 1'b1;
            end
            expect_no_run(100);
        join
        after_edge();
        start = 1'b0;
        clocks(4);

        case_name = "START at the first allowed clock";
        after_edge();
        en = 1'b0;
        check_reset_outputs();
        clocks(3);
        enable();
        clocks(125);
        self_test(3'b111, 70, 1'b1);
        end_self_test();
    endtask

    task automatic case_drops();
        integer which;

        for (which = 0; which < 2; which = which + 1) begin

            // in mirror mode, just after C+24
            case_name = which == 0 ? "EN dropped mid-mode" : "READY dropped mid-mode";
            fork
                self_test(3'b111, 70, 1'b0);
                begin
                    clocks(26);
                    drop_enable(which, 4);
                end
            join
            after_edge();
            start = 1'b0;

            // the settle count starts again
            after_edge();
            start = 1'b1;
            expect_no_run(30);
            after_edge();
            start = 1'b0;
            clocks(140);

            // mid-frame, just after the 1 at C+52
            case_name = which == 0 ? "EN dropped mid-frame" : "READY dropped mid-frame";
            fork
                self_test(3'b101, 70, 1'b0);
                begin
                    clocks(54);
                    drop_enable(which, 2);
                end
            join
            after_edge();
            start = 1'b0;
            clocks(140);

            // while holding the result, with the clock stopped
            case_name = which == 0 ? "EN dropped while holding" : "READY dropped while holding";
            self_test(3'b111, 70, 1'b1);
            clocks(3);
            drop_enable(which, 1);
            after_edge();
            start = 1'b0;
            clocks(140);
        end
    endtask

    // Random TEST, START, HIGH and LOW, with occasional EN and READY drops.
    // The seed is a module variable, because Icarus 13 aborts when $random
    // of an automatic seed is passed straight to a task.
    integer random_seed = 20240611;

    task automatic case_random(input integer count);
        integer i;

        case_name = "random";
        stub_on   = 1'b0;
        for (i = 0; i < count; i = i + 1) begin
            after_edge();
            if ($unsigned($random(random_seed)) % 24 == 0)
                test = 2'($random(random_seed));
            if ($unsigned($random(random_seed)) % 30 == 0)
                start = ~start;
            comp_high = ($unsigned($random(random_seed)) % 5) == 0;
            comp_low  = ($unsigned($random(random_seed)) % 5) == 0;
            if ($unsigned($random(random_seed)) % 900 == 0)
                drop_enable($unsigned($random(random_seed)) % 2, 1 + $unsigned($random(random_seed)) % 4);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #10;
        en    = 1'b0;
        ready = 1'b0;
        #5;
        checking = 1'b1;
        check_reset_outputs();
        clocks(3);
        enable();
        wait_settled();

        case_modes();
        case_results();
        case_second_self_test();
        case_test_during_run();
        case_start_through_reset();
        case_start_in_window();
        case_first_allowed();
        case_drops();
        case_random(30000);

        // the cases must have run self-tests for the checks to mean anything
        checks = checks + 1;
        if (model_runs_begun < 30)
            fail($sformatf("only %0d self-tests ran", model_runs_begun));

        $display("checks made: %0d, self-tests run: %0d", checks, model_runs_begun);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
