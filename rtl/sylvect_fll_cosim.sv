// Wrapper of sylvect_fll with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns/1ps

module sylvect_fll_cosim #(
    parameter int WINDOW = 20,
    parameter int PAIRS = 40,
    parameter int GUARD = 1,
    parameter int READY_WAIT = 792,
    parameter int WAIT_BASE = 2,
    parameter int WAIT_STEP = 2
) (
    input  logic [4:0]  in_bits,     // clk, rstn, cal, ready, decision
    output logic [14:0] out_bits     // a_pos, a_neg, b_pos, b_neg, chop_in, chop_out, integrate, reset, strobe, active, done, code
);

    sylvect_fll #(
        .WINDOW(WINDOW), .PAIRS(PAIRS), .GUARD(GUARD), .READY_WAIT(READY_WAIT),
        .WAIT_BASE(WAIT_BASE), .WAIT_STEP(WAIT_STEP)
    ) fll (
        .clk(in_bits[4]),
        .rstn(in_bits[3]),
        .cal(in_bits[2]),
        .ready(in_bits[1]),
        .decision(in_bits[0]),
        .a_pos(out_bits[14]),
        .a_neg(out_bits[13]),
        .b_pos(out_bits[12]),
        .b_neg(out_bits[11]),
        .chop_in(out_bits[10]),
        .chop_out(out_bits[9]),
        .integrate(out_bits[8]),
        .reset(out_bits[7]),
        .strobe(out_bits[6]),
        .active(out_bits[5]),
        .done(out_bits[4]),
        .code(out_bits[3:0])
    );

endmodule
