// Two-flop synchroniser for an asynchronous input.
`timescale 1ns/1ps

module fll_sync #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rstn,
    input  logic in,
    output logic out
);

    logic first;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            first <= RESET_VALUE;
            out <= RESET_VALUE;
        end else begin
            first <= in;
            out <= first;
        end
    end

endmodule
