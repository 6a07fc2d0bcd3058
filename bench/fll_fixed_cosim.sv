// Decisions back to back at a fixed code, for the balance bench, from the loop's own sequencer.
`timescale 1ns/1ps

module fll_fixed_cosim #(
    parameter int CODE = 8,
    parameter int LEAD = 4,           // f1 periods from rstn and ready to the first decision, at least 1
    parameter int WINDOW = 20,
    parameter int GUARD = 1,
    parameter int WAIT_BASE = 2,
    parameter int WAIT_STEP = 2
) (
    input  logic [4:0]  in_bits,     // clk, rstn, cal, ready, decision
    output logic [14:0] out_bits     // a_pos, a_neg, b_pos, b_neg, chop_in, chop_out, integrate, reset, strobe, active, done, code
);

    logic clk, rstn, ready_sync, decision_sync;

    assign clk = in_bits[4];
    assign rstn = in_bits[3];

    fll_sync sync_ready (.clk, .rstn, .in(in_bits[1]), .out(ready_sync));
    fll_sync sync_decision (.clk, .rstn, .in(in_bits[0]), .out(decision_sync));

    // PHASE
    logic [4:0] phase;
    logic       tick, f1_pos, f1_neg, f2_pos, f2_neg;

    fll_phase phase_counter (
        .clk, .rstn, .run(ready_sync), .phase, .tick, .f1_pos, .f1_neg, .f2_pos, .f2_neg
    );

    // LEAD, THEN ONE DECISION AFTER ANOTHER
    logic [15:0] lead;
    logic        started, start, finished, step_code, result;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            lead <= '0;
            started <= 1'b0;
        end else if (!ready_sync) begin
            lead <= '0;
            started <= 1'b0;
        end else if (tick && !started) begin
            lead <= lead + 16'd1;
            started <= lead == 16'(LEAD - 1);
        end
    end

    assign start = ready_sync && tick && ((!started && lead == 16'(LEAD - 1)) || finished);

    fll_sequencer #(
        .WINDOW(WINDOW), .GUARD(GUARD), .WAIT_BASE(WAIT_BASE), .WAIT_STEP(WAIT_STEP)
    ) sequencer (
        .clk, .rstn, .phase, .tick, .f1_pos, .f1_neg, .f2_pos, .f2_neg,
        .enable(ready_sync), .start, .wait_periods(16'(WAIT_BASE)), .pairs(16'd1), .two_codes(1'b0),
        .decision(decision_sync), .step_code, .finished, .result,
        .a_pos(out_bits[14]), .a_neg(out_bits[13]), .b_pos(out_bits[12]), .b_neg(out_bits[11]),
        .chop_in(out_bits[10]), .chop_out(out_bits[9]), .integrate(out_bits[8]), .reset(out_bits[7]),
        .strobe(out_bits[6])
    );

    // STATUS
    // Active is high from reset on, since it also enables the READY detector; done stays low, since
    // these decisions lead to no lock.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            out_bits[5] <= 1'b0;
            out_bits[3:0] <= '0;
        end else begin
            out_bits[5] <= 1'b1;
            out_bits[3:0] <= 4'(CODE);
        end
    end

    assign out_bits[4] = 1'b0;

endmodule
