`timescale 1ns/1ps

// The follower is a first-order lag towards INP after a dead time, read from
// +tau_ns and +delay_ns; a bench may change tau_ns between tests.
module testpath_model #(
    parameter real VDD = 0.9,
    parameter real SENSOR = 0.25,
    parameter real STEP_NS = 20.0,
    parameter real COMPARATOR_NS = 1000.0
) (
    input  logic test,
    input  logic level,
    input  logic window,
    output logic above,
    output logic below
);

    // ladder taps in ninetieths of VDD
    localparam real T1 = VDD * 16.0 / 90.0;
    localparam real T2 = VDD * 20.0 / 90.0;
    localparam real T3 = VDD * 24.0 / 90.0;
    localparam real T4 = VDD * 31.0 / 90.0;
    localparam real T5 = VDD * 35.0 / 90.0;
    localparam real T6 = VDD * 39.0 / 90.0;

    real tau_ns;
    real delay_ns;
    real inp = SENSOR;
    real inp_late = SENSOR;
    real out = SENSOR;
    real low_ref;
    real high_ref;

    initial begin
        if (!$value$plusargs("tau_ns=%f", tau_ns))
            $fatal(1, "testpath_model: +tau_ns missing");
        if (!$value$plusargs("delay_ns=%f", delay_ns))
            $fatal(1, "testpath_model: +delay_ns missing");
        if (!(tau_ns > 0.0) || !(delay_ns >= 0.0))
            $fatal(1, "testpath_model: tau_ns %f or delay_ns %f out of range", tau_ns, delay_ns);
    end

    // s_in and level select; an unknown control counts as off
    always @(test or level)
        if (test === 1'b1)
            inp = (level === 1'b1) ? T5 : T2;
        else
            inp = SENSOR;

    // dead time
    always @(inp)
        inp_late <= #(delay_ns) inp;

    // window references
    always @(test or window) begin
        low_ref  = (window === 1'b1) ? T4 : T1;
        high_ref = (window === 1'b1) ? T6 : T3;
    end

    // follower, exact first-order step; comparators off while test is low
    initial begin
        above = 1'b0;
        below = 1'b0;
        forever begin
            #(STEP_NS);
            out = inp_late + (out - inp_late) * $exp(-STEP_NS / tau_ns);
            above <= #(COMPARATOR_NS) (test === 1'b1) && (out > low_ref);
            below <= #(COMPARATOR_NS) (test === 1'b1) && (out < high_ref);
        end
    end

endmodule
