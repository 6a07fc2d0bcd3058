// Calibration control and successive-approximation search of the code.
`timescale 1ns/1ps

module fll_search #(
    parameter int PAIRS = 40,
    parameter int READY_WAIT = 792,
    parameter int WAIT_BASE = 2,
    parameter int WAIT_STEP = 2
) (
    input  logic        clk,
    input  logic        rstn,
    input  logic        cal,             // synchronised
    input  logic        ready,           // synchronised
    input  logic        tick,
    input  logic        finished,
    input  logic        step_code,
    input  logic        result,
    output logic        searching,
    output logic        enable,
    output logic        start,
    output logic [15:0] wait_periods,
    output logic [15:0] pairs,
    output logic        two_codes,
    output logic        active,
    output logic        done,
    output logic [3:0]  code
);

    typedef enum logic [1:0] {IDLE, SEARCH, FINISH, ABORT} state_t;

    localparam int COUNT_WIDTH = $clog2(READY_WAIT + 1);
    localparam logic [3:0] FIRST_TRIAL = 4'b1000;

    state_t                 state;
    logic                   cal_last;
    logic                   cal_edge;
    logic                   pending;
    logic [COUNT_WIDTH-1:0] ready_count;
    logic                   ready_long;
    logic [3:0]             held_code;       // restored on abort
    logic [1:0]             bit_index;
    logic                   last_decision;
    logic [1:0]             tail;

    // CAL AND READY
    // cal_last resets high: a CAL held high through reset is no edge.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            cal_last <= 1'b1;
        else
            cal_last <= cal;
    end

    assign cal_edge = cal && !cal_last;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            ready_count <= '0;
        else if (!ready)
            ready_count <= '0;
        else if (!ready_long)
            ready_count <= ready_count + 1'b1;
    end

    assign ready_long = ready_count == COUNT_WIDTH'(READY_WAIT);

    // NEXT TRIAL
    logic [3:0] kept;
    logic [3:0] trial;
    logic [3:0] final_code;
    logic [3:0] next_code;
    logic       restart;
    logic       begin_search;

    function automatic logic [15:0] wait_for(input logic [3:0] from, input logic [3:0] to);
        logic [3:0] change;
        change = from > to ? from - to : to - from;
        return 16'(WAIT_BASE + WAIT_STEP * int'(change));
    endfunction

    always_comb begin
        kept = result ? code : code & ~(4'b0001 << bit_index);
        trial = kept | (4'b0001 << (bit_index - 2'd1));
        final_code = result ? code : code - 4'd1;
    end

    assign begin_search = state == IDLE && pending && ready && ready_long;
    assign restart = state == SEARCH && ready && tick && pending;
    assign enable = state == SEARCH && ready;

    // One decision after another: four short ones, then the long one unless k is 15.
    always_comb begin
        start = 1'b0;
        next_code = code;
        two_codes = 1'b0;
        if (begin_search || restart) begin
            start = 1'b1;
            next_code = FIRST_TRIAL;
        end else if (enable && finished && !last_decision) begin
            if (bit_index != 2'd0) begin
                start = 1'b1;
                next_code = trial;
            end else if (kept != 4'd15) begin
                start = 1'b1;
                next_code = kept;
                two_codes = 1'b1;
            end else begin
                next_code = kept;
            end
        end
        if (last_decision && !(begin_search || restart))
            two_codes = 1'b1;
        wait_periods = wait_for(code, next_code);
        pairs = two_codes ? 16'(PAIRS) : 16'd1;
    end

    // STATE
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) begin
            state <= IDLE;
            pending <= 1'b0;
            held_code <= '0;
            bit_index <= '0;
            last_decision <= 1'b0;
            tail <= '0;
            active <= 1'b0;
            done <= 1'b0;
            code <= '0;
        end else begin
            if (cal_edge) begin
                pending <= 1'b1;
                done <= 1'b0;
            end

            case (state)
                // Active rises with CAL, so that READY's detector and the loop's bias are up while
                // READY is waited for.
                IDLE: begin
                    if (begin_search) begin
                        state <= SEARCH;
                        pending <= cal_edge;
                        held_code <= code;
                        bit_index <= 2'd3;
                        last_decision <= 1'b0;
                        active <= 1'b1;
                        code <= next_code;
                    end else if (pending || cal_edge) begin
                        active <= 1'b1;
                    end
                end

                SEARCH: begin
                    if (!ready) begin
                        state <= ABORT;
                        pending <= cal_edge;
                        tail <= '0;
                        code <= held_code;
                    end else if (restart) begin
                        pending <= cal_edge;
                        bit_index <= 2'd3;
                        last_decision <= 1'b0;
                        code <= next_code;
                    end else if (finished) begin
                        if (last_decision) begin
                            state <= FINISH;
                            tail <= '0;
                            code <= final_code;
                        end else begin
                            code <= next_code;
                            if (bit_index != 2'd0) begin
                                bit_index <= bit_index - 2'd1;
                            end else if (kept != 4'd15) begin
                                last_decision <= 1'b1;
                            end else begin
                                state <= FINISH;
                                tail <= '0;
                            end
                        end
                    end else if (step_code) begin
                        code <= code + 4'd1;
                    end
                end

                // Active stays high four cycles with the final code, so that the select latches it.
                FINISH: begin
                    if (!ready) begin
                        state <= ABORT;
                        pending <= cal_edge;
                        tail <= '0;
                        code <= held_code;
                    end else begin
                        tail <= tail + 2'd1;
                        if (tail == 2'd3) begin
                            state <= IDLE;
                            active <= 1'b0;
                            done <= !(pending || cal_edge);
                        end
                    end
                end

                ABORT: begin
                    tail <= tail + 2'd1;
                    if (tail == 2'd3) begin
                        state <= IDLE;
                        active <= 1'b0;
                    end
                end
            endcase
        end
    end

    assign searching = state == SEARCH;

endmodule
