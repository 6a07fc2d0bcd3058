// Code lines to the 3.3 V select latch, parked low once the latch has closed.
`timescale 1ns/1ps

module fll_park #(
    parameter int HOLD = 4            // CLK cycles after active falls, at least 2
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic       active,
    input  logic [3:0] code,
    output logic [3:0] lines
);

    // Every high line costs its up-shifter's hold current from VDD, so the lines go low once the
    // latch has closed, a few ns after active falls. The trail empties one bit a cycle, so that its
    // OR cannot glitch.
    logic [HOLD-1:0] trail;
    logic            drive;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            trail <= '0;
        else if (active)
            trail <= '1;
        else
            trail <= trail << 1;
    end

    // The lines carry the held code from the cycle active rises, before the latch opens
    assign drive = active || trail != '0;
    assign lines = drive ? code : 4'd0;

endmodule
