`timescale 1ns/1ps

module sequencer_tb;

    localparam real PERIOD_NS = 1.0e9 / 32768.0;

    // phase table, in clock edges after the clear is released
    localparam int TEST_ON = 3;
    localparam int WINDOW_UP = 11;
    localparam int LEVEL_UP = 14;
    localparam int WINDOW_DOWN = 22;
    localparam int LEVEL_DOWN = 25;
    localparam int TEST_OFF = 33;
    localparam int DONE_CYCLE = 35;
    localparam int LIMIT_CYCLES = 64;
    localparam int WATCHDOG_CYCLES = 2000;

    // Two periods: OUT is still 91 mV short of a 150 mV step one period after
    // it, and within 3 mV by the end of an 8-cycle phase.
    localparam real SLOW_TAU_NS = 2.0 * PERIOD_NS;

    logic clk = 1'b0;
    logic test_en = 1'b0;
    logic ready = 1'b0;
    logic above;
    logic below;
    logic test;
    logic level;
    logic window;
    logic done;
    logic pass;

    int    cycle = 0;
    int    checks;
    int    failed;
    int    failures = 0;
    string name;
    real   typical_tau_ns;
    bit    inside_first;
    bit    inside_end;

    sequencer dut (
        .clk(clk), .test_en(test_en), .ready(ready), .above(above), .below(below),
        .test(test), .level(level), .window(window), .done(done), .pass(pass)
    );

    testpath_model path (
        .test(test), .level(level), .window(window), .above(above), .below(below)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    always @(posedge clk)
        cycle = cycle + 1;

    initial begin
        #(WATCHDOG_CYCLES * PERIOD_NS);
        $display("watchdog: bench still running after %0d cycles", WATCHDOG_CYCLES);
        $fatal(1);
    end

    // {test, level, window, done, pass} after a clock edge
    function automatic logic [4:0] expected(int c, bit good);
        expected = {
            c >= TEST_ON && c < TEST_OFF,
            c >= LEVEL_UP && c < LEVEL_DOWN,
            c >= WINDOW_UP && c < WINDOW_DOWN,
            c >= DONE_CYCLE,
            c >= DONE_CYCLE && good
        };
    endfunction

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failed++;
            $display("check failed: %s: %s", name, what);
        end
    endtask

    task automatic begin_case(string case_name);
        name = case_name;
        checks = 0;
        failed = 0;
    endtask

    task automatic end_case;
        $display("case %s: %0d checks, %0d failed", name, checks, failed);
        failures += failed;
    endtask

    // clear, and let OUT return to the sensor's level
    task automatic idle;
        test_en = 1'b0;
        ready = 1'b1;
        repeat (10) @(posedge clk);
    endtask

    // away from the clock edges
    task automatic mid_period;
        @(negedge clk);
        #(PERIOD_NS / 4.0);
    endtask

    task automatic start;
        mid_period;
        test_en = 1'b1;
        cycle = 0;
    endtask

    task automatic check_cleared(string when);
        check({test, level, window, done, pass} === 5'b00000, {"all outputs low ", when});
    endtask

    // a clear four cycles into the high level, by TEST_EN or by READY
    task automatic clear_mid_test(bit by_ready);
        string pin = by_ready ? "READY" : "TEST_EN";
        idle;
        start;
        repeat (LEVEL_UP + 4) @(posedge clk);
        mid_period;
        if (by_ready)
            ready = 1'b0;
        else
            test_en = 1'b0;
        #100;
        check_cleared({"at once when ", pin, " falls"});
        repeat (3) @(posedge clk);
        #1;
        check_cleared({"while ", pin, " is low"});
    endtask

    // one test from the released clear to DONE, and DONE held
    task automatic finish(bit good);
        bit in_order = 1'b1;
        inside_first = 1'b0;
        inside_end = 1'b0;
        while (cycle < LIMIT_CYCLES && done !== 1'b1) begin
            @(posedge clk);
            #1;
            if ({test, level, window, done, pass} !== expected(cycle, good))
                in_order = 1'b0;
            if (cycle == LEVEL_UP + 1)
                inside_first = (path.out > path.low_ref) && (path.out < path.high_ref);
            if (cycle == WINDOW_DOWN - 1)
                inside_end = (path.out > path.low_ref) && (path.out < path.high_ref);
        end
        check(in_order, "controls follow the phase table");
        check(done === 1'b1, $sformatf("DONE within %0d cycles", LIMIT_CYCLES));
        check(cycle == DONE_CYCLE, $sformatf("DONE at cycle %0d, expected %0d", cycle, DONE_CYCLE));
        check(pass === good, $sformatf("PASS %b, expected %b", pass, good));
        repeat (4) @(posedge clk);
        #1;
        check({test, level, window, done, pass} === {3'b000, 1'b1, good}, "DONE and PASS held, controls low");
    endtask

    initial begin
        if (!$value$plusargs("tau_ns=%f", typical_tau_ns))
            $fatal(1, "sequencer_tb: +tau_ns missing");
        ready = 1'b0;
        repeat (3) @(posedge clk);

        begin_case("good");
        idle;
        start;
        finish(1'b1);
        check(inside_first, "OUT inside the window one period after LEVEL rises");
        mid_period;
        test_en = 1'b0;
        #100;
        check_cleared("when TEST_EN falls after DONE");
        end_case;

        begin_case("slow");
        path.tau_ns = SLOW_TAU_NS;
        idle;
        start;
        finish(1'b0);
        check(!inside_first, "OUT outside the window one period after LEVEL rises");
        check(inside_end, "OUT inside the window before its phase ends");
        path.tau_ns = typical_tau_ns;
        end_case;

        begin_case("above_stuck_high");
        idle;
        force path.above = 1'b1;
        start;
        finish(1'b0);
        release path.above;
        end_case;

        begin_case("above_stuck_low");
        idle;
        force path.above = 1'b0;
        start;
        finish(1'b0);
        release path.above;
        end_case;

        begin_case("below_stuck_high");
        idle;
        force path.below = 1'b1;
        start;
        finish(1'b0);
        release path.below;
        end_case;

        begin_case("below_stuck_low");
        idle;
        force path.below = 1'b0;
        start;
        finish(1'b0);
        release path.below;
        end_case;

        begin_case("test_en_drop");
        clear_mid_test(1'b0);
        start;
        finish(1'b1);
        end_case;

        begin_case("ready_drop");
        clear_mid_test(1'b1);
        mid_period;
        ready = 1'b1;
        cycle = 0;
        finish(1'b1);
        end_case;

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
