// Logic of the frequency-locked loop that sets the filter's code against CLK.
`timescale 1ns/1ps

module sylvect_fll #(
    parameter int WINDOW = 20,        // f1 periods in a window, even
    parameter int PAIRS = 40,         // window pairs at each code of the last decision
    parameter int GUARD = 1,          // f1 periods between windows
    parameter int READY_WAIT = 792,   // CLK cycles, 30 us at 26.4 MHz
    parameter int WAIT_BASE = 2,      // f1 periods after a code change
    parameter int WAIT_STEP = 2       // f1 periods per code of change
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic       cal,
    input  logic       ready,
    input  logic       decision,
    output logic       a_pos,
    output logic       a_neg,
    output logic       b_pos,
    output logic       b_neg,
    output logic       chop_in,
    output logic       chop_out,
    output logic       integrate,
    output logic       reset,
    output logic       strobe,
    output logic       active,
    output logic       done,
    output logic [3:0] code
);

    // SYNCHRONISERS
    logic cal_sync, ready_sync, decision_sync;

    fll_sync #(.RESET_VALUE(1'b1)) sync_cal (.clk, .rstn, .in(cal), .out(cal_sync));
    fll_sync sync_ready (.clk, .rstn, .in(ready), .out(ready_sync));
    fll_sync sync_decision (.clk, .rstn, .in(decision), .out(decision_sync));

    // PHASE
    logic [4:0] phase;
    logic       tick, f1_pos, f1_neg, f2_pos, f2_neg;
    logic       searching;

    fll_phase phase_counter (
        .clk, .rstn, .run(searching), .phase, .tick, .f1_pos, .f1_neg, .f2_pos, .f2_neg
    );

    // SEQUENCER
    logic        enable, start, two_codes, step_code, finished, result;
    logic [15:0] wait_periods, pairs;

    fll_sequencer #(
        .WINDOW(WINDOW), .GUARD(GUARD), .WAIT_BASE(WAIT_BASE), .WAIT_STEP(WAIT_STEP)
    ) sequencer (
        .clk, .rstn, .phase, .tick, .f1_pos, .f1_neg, .f2_pos, .f2_neg,
        .enable, .start, .wait_periods, .pairs, .two_codes, .decision(decision_sync),
        .step_code, .finished, .result,
        .a_pos, .a_neg, .b_pos, .b_neg, .chop_in, .chop_out, .integrate, .reset, .strobe
    );

    // SEARCH
    logic [3:0] search_code;

    fll_search #(
        .PAIRS(PAIRS), .READY_WAIT(READY_WAIT), .WAIT_BASE(WAIT_BASE), .WAIT_STEP(WAIT_STEP)
    ) search (
        .clk, .rstn, .cal(cal_sync), .ready(ready_sync), .tick, .finished, .step_code, .result,
        .searching, .enable, .start, .wait_periods, .pairs, .two_codes, .active, .done,
        .code(search_code)
    );

    // CODE LINES
    fll_park park (.clk, .rstn, .active, .code(search_code), .lines(code));

endmodule
