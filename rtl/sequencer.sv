`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic test_en,
    input  logic ready,
    input  logic above,
    input  logic below,
    output logic test,
    output logic level,
    output logic window,
    output logic done,
    output logic pass
);

    localparam logic [3:0] SETTLE_CYCLES = 4'd8;
    localparam logic [3:0] EDGE_CYCLES = 4'd3;
    // the last readings still in the synchroniser
    localparam logic [3:0] DRAIN_CYCLES = 4'd2;

    typedef enum logic [2:0] {
        WAITING,
        LOW_INSIDE,
        LOW_UNDER,
        HIGH_INSIDE,
        HIGH_OVER,
        LOW_RETURN,
        DRAINING,
        FINISHED
    } phase_type;

    logic       clear_n;
    logic [1:0] reset_sync;
    logic       enabled;
    logic [1:0] above_sync;
    logic [1:0] below_sync;
    logic       above_now;
    logic       below_now;

    phase_type  phase;
    logic [3:0] remaining;
    logic       last;
    logic       failed;
    logic       capture;
    logic       expect_above;
    logic       expect_below;
    logic [1:0] capture_pipe;
    logic [1:0] expect_above_pipe;
    logic [1:0] expect_below_pipe;
    logic       reading_bad;

    // reset, asserted asynchronously, released on clk
    assign clear_n = test_en & ready;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign enabled = reset_sync[1];

    // comparator synchronisers
    always_ff @(posedge clk or negedge enabled)
        if (!enabled) begin
            above_sync <= 2'b00;
            below_sync <= 2'b00;
        end else begin
            above_sync <= {above_sync[0], above};
            below_sync <= {below_sync[0], below};
        end

    assign above_now = above_sync[1];
    assign below_now = below_sync[1];

    assign last = (remaining == 4'd0);

    // readings taken at this edge
    // Every edge after a change of LEVEL or WINDOW reads the comparators, up to
    // and including the edge that ends the phase, so the first reading comes one
    // period after the change and a slow, ringing or drifting OUT fails. The first
    // phase reads once, at its end: TEST has just started the comparators and the
    // ladder there, and OUT moves from the sensor's level to T2.
    always_comb begin
        capture = 1'b0;
        expect_above = 1'b1;
        expect_below = 1'b1;
        case (phase)
            LOW_INSIDE: capture = last;
            LOW_UNDER: begin
                capture = 1'b1;
                expect_above = 1'b0;
            end
            HIGH_INSIDE: capture = 1'b1;
            HIGH_OVER: begin
                capture = 1'b1;
                expect_below = 1'b0;
            end
            LOW_RETURN: capture = 1'b1;
            default: ;
        endcase
    end

    // expected readings, delayed as the synchronisers delay the comparators
    always_ff @(posedge clk or negedge enabled)
        if (!enabled) begin
            capture_pipe      <= 2'b00;
            expect_above_pipe <= 2'b00;
            expect_below_pipe <= 2'b00;
        end else begin
            capture_pipe      <= {capture_pipe[0], capture};
            expect_above_pipe <= {expect_above_pipe[0], expect_above};
            expect_below_pipe <= {expect_below_pipe[0], expect_below};
        end

    assign reading_bad = capture_pipe[1]
                         && ((above_now != expect_above_pipe[1]) || (below_now != expect_below_pipe[1]));

    // step sequence
    // The analog controls are registered, not decoded from the phase, so they
    // never glitch when several phase bits change on one edge.
    always_ff @(posedge clk or negedge enabled)
        if (!enabled) begin
            phase     <= WAITING;
            remaining <= 4'd0;
            failed    <= 1'b0;
            test      <= 1'b0;
            level     <= 1'b0;
            window    <= 1'b0;
            done      <= 1'b0;
            pass      <= 1'b0;
        end else begin
            failed <= failed | reading_bad;
            case (phase)
                WAITING: begin
                    phase     <= LOW_INSIDE;
                    remaining <= SETTLE_CYCLES - 4'd1;
                    test      <= 1'b1;
                end
                FINISHED: ;
                default: begin
                    if (!last) begin
                        remaining <= remaining - 4'd1;
                    end else begin
                        case (phase)
                            LOW_INSIDE: begin
                                phase     <= LOW_UNDER;
                                remaining <= EDGE_CYCLES - 4'd1;
                                window    <= 1'b1;
                            end
                            LOW_UNDER: begin
                                phase     <= HIGH_INSIDE;
                                remaining <= SETTLE_CYCLES - 4'd1;
                                level     <= 1'b1;
                            end
                            HIGH_INSIDE: begin
                                phase     <= HIGH_OVER;
                                remaining <= EDGE_CYCLES - 4'd1;
                                window    <= 1'b0;
                            end
                            HIGH_OVER: begin
                                phase     <= LOW_RETURN;
                                remaining <= SETTLE_CYCLES - 4'd1;
                                level     <= 1'b0;
                            end
                            LOW_RETURN: begin
                                phase     <= DRAINING;
                                remaining <= DRAIN_CYCLES - 4'd1;
                                test      <= 1'b0;
                            end
                            default: begin
                                phase <= FINISHED;
                                done  <= 1'b1;
                                pass  <= !failed && !reading_bad;
                            end
                        endcase
                    end
                end
            endcase
        end

endmodule
