`timescale 1ns/1ps

module reset_tb;

    localparam real PERIOD_NS = 1.0e9 / 32768.0;
    localparam int CLEAR_CYCLES = 3;
    localparam int RUN_CYCLES = 45;
    localparam int CASES = 3;

    // every input starts unknown, and Icarus starts every register unknown
    logic             clk = 1'bx;
    logic [CASES-1:0] test_en = 'x;
    logic [CASES-1:0] ready = 'x;
    logic [CASES-1:0] above = 'x;
    logic [CASES-1:0] below = 'x;
    logic [CASES-1:0] test;
    logic [CASES-1:0] level;
    logic [CASES-1:0] window;
    logic [CASES-1:0] done;
    logic [CASES-1:0] pass;

    bit               running = 1'b0;
    int               bits [CASES];
    int               unknown [CASES];
    int               total = 0;
    string            names [CASES] = '{"both_low", "ready_low", "test_en_low"};

    // both_low: TEST_EN and READY low; ready_low: a supply ramp with TEST_EN
    // already high; test_en_low: READY not yet known
    for (genvar i = 0; i < CASES; i++) begin : cases
        sequencer dut (
            .clk(clk), .test_en(test_en[i]), .ready(ready[i]), .above(above[i]), .below(below[i]),
            .test(test[i]), .level(level[i]), .window(window[i]), .done(done[i]), .pass(pass[i])
        );

        // ideal comparators
        always @(test[i] or level[i] or window[i]) begin
            above[i] = test[i] && !(window[i] && !level[i]);
            below[i] = test[i] && !(level[i] && !window[i]);
        end
    end

    always #(PERIOD_NS / 2.0)
        if (running)
            clk = (clk === 1'b1) ? 1'b0 : 1'b1;

    task automatic look(string when);
        for (int i = 0; i < CASES; i++) begin
            logic [4:0] outputs;
            outputs = {test[i], level[i], window[i], done[i], pass[i]};
            for (int b = 0; b < 5; b++) begin
                bits[i]++;
                if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1) begin
                    unknown[i]++;
                    $display("unknown: %s: output bit %0d is %b %s", names[i], 4 - b, outputs[b], when);
                end
            end
        end
    endtask

    initial begin
        for (int i = 0; i < CASES; i++) begin
            bits[i] = 0;
            unknown[i] = 0;
        end
        #(PERIOD_NS);

        // clear, clock still unknown
        test_en = 3'b010;
        ready = 3'b001;
        above = 3'b000;
        below = 3'b000;
        #100;
        look("after the clear");

        // clock running, clear held
        running = 1'b1;
        clk = 1'b0;
        repeat (CLEAR_CYCLES) begin
            @(negedge clk);
            look("with the clear held");
        end

        // clear released
        test_en = 3'b111;
        ready = 3'b111;
        repeat (RUN_CYCLES) begin
            @(negedge clk);
            look("after the clear is released");
        end

        for (int i = 0; i < CASES; i++) begin
            $display("case %s: %0d bits, %0d unknown", names[i], bits[i], unknown[i]);
            total += unknown[i];
        end
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

endmodule
