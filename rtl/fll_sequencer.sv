// Decision sequencer, from the wait after a code change through both windows to the strobe.
`timescale 1ns/1ps

module fll_sequencer #(
    parameter int WINDOW = 20,
    parameter int GUARD = 1,
    parameter int WAIT_BASE = 2,
    parameter int WAIT_STEP = 2
) (
    input  logic        clk,
    input  logic        rstn,
    input  logic [4:0]  phase,
    input  logic        tick,
    input  logic        f1_pos,
    input  logic        f1_neg,
    input  logic        f2_pos,
    input  logic        f2_neg,
    input  logic        enable,          // low: idle at the next edge
    input  logic        start,           // first period of a decision begins at this edge
    input  logic [15:0] wait_periods,
    input  logic [15:0] pairs,           // pairs of windows at each code
    input  logic        two_codes,       // second set of pairs at code + 1
    input  logic        decision,
    output logic        step_code,       // code + 1 at this edge, with the other outputs
    output logic        finished,        // result is final at this edge
    output logic        result,
    output logic        a_pos,
    output logic        a_neg,
    output logic        b_pos,
    output logic        b_neg,
    output logic        chop_in,
    output logic        chop_out,
    output logic        integrate,
    output logic        reset,
    output logic        strobe
);

    typedef enum logic [2:0] {IDLE, SETTLE, WINDOW_F1, GAP, WINDOW_F2, READ} segment_t;

    localparam int HALF = WINDOW / 2;
    // Strobe 9 cycles after the last window, so that the integrator has settled on hold
    localparam logic [4:0] STROBE_RISE = 5'd8;
    localparam logic [4:0] STROBE_FALL = 5'd16;
    localparam logic [4:0] SAMPLE = 5'd22;     // strobe + 14 cycles, through the synchroniser

    segment_t    segment;
    logic [15:0] period;
    logic [15:0] pair;
    logic [15:0] settle_length;
    logic        second_code;
    logic        clear;                        // integrator reset in this settle

    logic        last_period;
    logic        more_pairs;

    // SEGMENTS
    always_comb begin
        case (segment)
            SETTLE:    last_period = period == settle_length - 16'd1;
            WINDOW_F1: last_period = period == 16'(WINDOW - 1);
            GAP:       last_period = period == 16'(GUARD - 1);
            WINDOW_F2: last_period = period == 16'(WINDOW - 1);
            default:   last_period = 1'b1;
        endcase
    end

    assign more_pairs = pair + 16'd1 < pairs;
    // One cycle after the tick, so that the code moves with integrate and not inside the window
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            step_code <= 1'b0;
        else
            step_code <= enable && !start && tick && segment == WINDOW_F2 && last_period
                         && !more_pairs && two_codes && !second_code;
    end
    assign finished = enable && tick && segment == READ;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            segment <= IDLE;
            period <= '0;
            pair <= '0;
            settle_length <= '0;
            second_code <= 1'b0;
            clear <= 1'b0;
        end else if (start) begin
            segment <= SETTLE;
            period <= '0;
            pair <= '0;
            settle_length <= wait_periods > 16'(GUARD) ? wait_periods : 16'(GUARD);
            second_code <= 1'b0;
            clear <= 1'b1;
        end else if (!enable) begin
            segment <= IDLE;
            period <= '0;
            clear <= 1'b0;
        end else if (tick) begin
            if (!last_period) begin
                period <= period + 16'd1;
            end else begin
                period <= '0;
                case (segment)
                    SETTLE:    segment <= WINDOW_F1;
                    WINDOW_F1: segment <= GAP;
                    GAP:       segment <= WINDOW_F2;
                    WINDOW_F2: begin
                        clear <= 1'b0;
                        if (more_pairs) begin
                            segment <= SETTLE;
                            pair <= pair + 16'd1;
                            settle_length <= 16'(GUARD);
                        end else if (two_codes && !second_code) begin
                            segment <= SETTLE;
                            pair <= '0;
                            second_code <= 1'b1;
                            settle_length <= 16'(WAIT_BASE + WAIT_STEP);
                        end else begin
                            segment <= READ;
                        end
                    end
                    default:   segment <= IDLE;
                endcase
            end
        end
    end

    // DECISION
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            result <= 1'b0;
        else if (enable && segment == READ && phase == SAMPLE)
            result <= decision;
    end

    // OUTPUTS
    // Registered from the segment and the phase, so every output lags them by the same cycle. Reset
    // ends before the guard's tone starts, since the detector's coupling capacitors take Z's value at
    // the release and a tone there would leave its instantaneous level on them.
    logic tone_f1, tone_f2, source_a, source_b, first_half;

    always_comb begin
        first_half = period < 16'(HALF);
        tone_f1 = (segment == SETTLE && period >= settle_length - 16'(GUARD)) || segment == WINDOW_F1;
        tone_f2 = segment == GAP || segment == WINDOW_F2;
        source_a = tone_f2 || (tone_f1 && (segment == SETTLE || first_half));
        source_b = tone_f2 || (segment == WINDOW_F1 && !first_half);
    end

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            {a_pos, a_neg, b_pos, b_neg, chop_in, chop_out, integrate, reset, strobe} <= '0;
        end else if (!enable) begin
            {a_pos, a_neg, b_pos, b_neg, chop_in, chop_out, integrate, reset, strobe} <= '0;
        end else begin
            a_pos <= source_a && (tone_f1 ? f1_pos : f2_pos);
            a_neg <= source_a && (tone_f1 ? f1_neg : f2_neg);
            b_pos <= source_b && (tone_f1 ? f1_pos : f2_pos);
            b_neg <= source_b && (tone_f1 ? f1_neg : f2_neg);
            integrate <= segment == WINDOW_F1 || segment == WINDOW_F2;
            chop_out <= (segment == WINDOW_F1 || segment == WINDOW_F2) && first_half;
            chop_in <= (segment == WINDOW_F1 && first_half) || (segment == WINDOW_F2 && !first_half);
            reset <= segment == SETTLE && clear && !tone_f1;
            strobe <= segment == READ && phase >= STROBE_RISE && phase < STROBE_FALL;
        end
    end

endmodule
