// Phase counter for the three-level waves at f2 = CLK/12 and f1 = CLK/24.
`timescale 1ns/1ps

module fll_phase (
    input  logic       clk,
    input  logic       rstn,
    input  logic       run,
    output logic [4:0] phase,
    output logic       tick,    // last cycle of an f1 period
    output logic       f1_pos,
    output logic       f1_neg,
    output logic       f2_pos,
    output logic       f2_neg
);

    logic [3:0] half_phase;

    // Held at zero while stopped, so that nothing toggles when idle
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            phase <= '0;
        else if (!run || phase == 5'd23)
            phase <= '0;
        else
            phase <= phase + 5'd1;
    end

    assign tick = run && phase == 5'd23;

    // WAVES
    // f1: +I 8, 0 4, -I 8, 0 4; f2 the same in halves
    assign half_phase = phase >= 5'd12 ? 4'(phase - 5'd12) : phase[3:0];
    assign f1_pos = phase < 5'd8;
    assign f1_neg = phase >= 5'd12 && phase < 5'd20;
    assign f2_pos = half_phase < 4'd4;
    assign f2_neg = half_phase >= 4'd6 && half_phase < 4'd10;

endmodule
