`timescale 1ns/1ps

module fll_tb;

    parameter int WINDOW = 20;
    parameter int PAIRS = 40;
    parameter int GUARD = 1;
    parameter int READY_WAIT = 792;
    parameter int WAIT_BASE = 2;
    parameter int WAIT_STEP = 2;
    parameter int SEEDS = 20;             // locks at each target of the sweep
    parameter real STEP_PCT = 0.5;        // target step of the sweep
    parameter real CLOCK_MHZ = 25.456;    // 12 sqrt(2) x 1.5 MHz

    localparam real HALF_PERIOD = 500.0 / CLOCK_MHZ;
    localparam int WINDOW_CYCLES = 24 * WINDOW;
    localparam int LOCK_LIMIT = 400000;   // cycles from CAL to done before a lock counts as hung
    localparam int IDLE_CYCLES = 200;     // cycles after done in which nothing may toggle
    localparam int LATCH_CYCLES = 2;      // cycles after active falls with the code still on the lines
    localparam int PARK_CYCLES = 4;       // cycles after active falls by which the lines are low
    localparam real ON_DELAY = 3.0;       // ns from active to the latch's enable, either edge

    // FILTER AT TYPICAL, MHz
    real f0 [0:15];

    initial begin
        f0[0] = 1.2001;  f0[1] = 1.2516;  f0[2] = 1.3005;  f0[3] = 1.3492;
        f0[4] = 1.3941;  f0[5] = 1.4357;  f0[6] = 1.4840;  f0[7] = 1.5265;
        f0[8] = 1.5731;  f0[9] = 1.6107;  f0[10] = 1.6435; f0[11] = 1.6839;
        f0[12] = 1.7335; f0[13] = 1.7666; f0[14] = 1.8104; f0[15] = 1.8508;
    end

    // DEVICE UNDER TEST
    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rstn = 1'b1;
    logic       cal = 1'b0;
    logic       ready = 1'b0;
    logic       decision = 1'b0;
    logic       a_pos, a_neg, b_pos, b_neg, chop_in, chop_out, integrate, reset, strobe;
    logic       active, done;
    logic [3:0] code;

    sylvect_fll #(
        .WINDOW(WINDOW), .PAIRS(PAIRS), .GUARD(GUARD), .READY_WAIT(READY_WAIT),
        .WAIT_BASE(WAIT_BASE), .WAIT_STEP(WAIT_STEP)
    ) dut (.*);

    wire [14:0] outputs = {a_pos, a_neg, b_pos, b_neg, chop_in, chop_out, integrate, reset, strobe,
                           active, done, code};
    wire stimulus = a_pos | a_neg | b_pos | b_neg;

    initial forever #(HALF_PERIOD) clk = clock_running ? !clk : 1'b0;

    // SELECT LATCH ON 3.3 V
    // Transparent while the delayed active is high. The delay stands for active's shifter and the
    // enable gates, and makes a reset, which drops active and the lines together, leave the latch at
    // the lines' reset value.
    logic       latch_open = 1'b0;
    logic [3:0] latched = 'x;

    always @(active) latch_open <= #(ON_DELAY) active === 1'b1;

    always @(latch_open or code)
        if (latch_open)
            latched = code;

    // ERROR LOG
    int  protocol_errors = 0;
    int  x_errors = 0;
    int  printed = 0;

    task automatic protocol_error(input string message);
        protocol_errors++;
        if (printed < 30) begin
            $display("protocol error at %0t ns: %s", $time / 1000.0, message);
            printed++;
        end
    endtask

    // UNKNOWN OUTPUTS
    // Armed at the first assertion of rstn; any x or z after it is an error.
    logic armed = 1'b0;

    always @(negedge rstn) armed <= #0.001 1'b1;

    always @(outputs or armed) begin
        if (armed && ^outputs === 1'bx) begin
            x_errors++;
            if (printed < 30) begin
                $display("unknown output at %0t ns: %b", $time / 1000.0, outputs);
                printed++;
            end
        end
    end

    // CYCLE COUNT
    int cycle = 0;

    always @(posedge clk) cycle++;

    // PARKED CODE LINES
    // Read mid-cycle. After active falls the lines keep the latch's code for LATCH_CYCLES, so that the
    // latch has closed on it, and are low from PARK_CYCLES on. When active rises they carry the
    // latch's code before it opens, unless the latch still holds its unknown power-up content.
    int   park_errors = 0;
    int   match_errors = 0;
    int   low_cycles = 0;
    logic was_active = 1'b0;

    task automatic park_error(inout int count, input string message);
        count++;
        if (printed < 30) begin
            $display("code lines at %0t ns: %s", $time / 1000.0, message);
            printed++;
        end
    endtask

    always @(negedge clk) begin
        if (active === 1'b1 || !armed) begin
            low_cycles = 0;
            was_active = active === 1'b1;
        end else begin
            low_cycles++;
            if (was_active && low_cycles <= LATCH_CYCLES && code !== latched)
                park_error(park_errors, $sformatf("%b, %0d cycles after active fell, latch %b",
                                                  code, low_cycles, latched));
            if (low_cycles > PARK_CYCLES && code !== 4'd0)
                park_error(park_errors, $sformatf("%b, %0d cycles after active fell", code,
                                                  low_cycles));
        end
    end

    always @(posedge active) begin
        #(ON_DELAY / 3);
        if (armed && ^latched !== 1'bx && code !== latched)
            park_error(match_errors, $sformatf("%b as active rose, latch %b", code, latched));
    end

    // WAVE SHAPE
    // Every pulse of a source is 4 or 8 cycles, and a + pulse is followed by a - pulse of the same
    // length after a zero of half its length. Waves cut by an abort or a reset are not checked.
    typedef struct packed {
        int level;
        int change;     // cycle of the last change of level
        int pulse;      // length of the last + pulse, 0 when none is open
    } wave_t;

    wave_t wave_a = '{0, 0, 0};
    wave_t wave_b = '{0, 0, 0};

    task automatic check_wave(inout wave_t wave, input logic pos, input logic neg, input string name);
        int level, run;
        if (pos === 1'bx || neg === 1'bx || pos === 1'bz || neg === 1'bz) begin
            if (armed)
                protocol_error({name, " unknown"});
            wave = '{0, cycle, 0};
            return;
        end
        if (pos && neg)
            protocol_error({name, " driven both ways"});
        level = pos ? 1 : neg ? -1 : 0;
        if (rstn !== 1'b1 || ready !== 1'b1) begin
            wave = '{level, cycle, 0};
            return;
        end
        if (level == wave.level)
            return;
        run = cycle - wave.change;
        if (wave.level != 0 && run != 4 && run != 8)
            protocol_error($sformatf("%s pulse of %0d cycles", name, run));
        if (wave.level == 1)
            wave.pulse = run;
        if (wave.level == -1) begin
            if (wave.pulse != run)
                protocol_error($sformatf("%s - pulse of %0d after + pulse of %0d", name, run,
                                         wave.pulse));
            wave.pulse = 0;
        end
        if (level == -1 && wave.pulse == 0)
            protocol_error({name, " - pulse with no + pulse"});
        if (level == 1 && wave.pulse != 0)
            protocol_error({name, " + pulse with no - pulse"});
        if (level == -1 && wave.level == 0 && run != wave.pulse / 2)
            protocol_error($sformatf("%s zero of %0d within a period", name, run));
        wave.level = level;
        wave.change = cycle;
    endtask

    // COMPARATOR MODEL
    // Each window adds its chopped cycle count times its tone's weight, so a pair at one code adds
    // ln(f_T / (0.997 f0)) and only if the windows are equal and of opposite sign. The common 1 stands
    // for the power that the two tones share.
    real target_mhz = 1.5;
    real sum = 0.0;
    real sigma;
    int  seed = 20261225;

    // One pair of 10-period windows at the worst of codes 0, 8 and 15 (decision noise bench, tt)
    initial sigma = 0.0122 / $sqrt(WINDOW / 10.0);

    function automatic real offset_of(input logic [3:0] at_code);
        return $ln(target_mhz / (0.997 * f0[at_code]));
    endfunction

    int         window_cycles, chop_sum, chop_high, a_cycles, b_cycles, both_cycles;
    int         a_last, b_first, a_charge, b_charge;
    logic [3:0] window_code;
    logic       window_code_moved;
    logic       in_window = 1'b0;
    logic       last_window_f1 = 1'b0;
    int         window_start;

    // A faulty window is held until the next window or strobe, since a restart cuts the window in
    // progress and then resets the integrator, which discards it.
    string      held_fault = "";

    // The outputs are read 1 ns after each change, once every output of that edge has settled, and
    // each reading accounts for the cycles since the one before. This keeps the model off the clock.
    int         mark = 0;
    logic [6:0] held = '0;          // integrate, chop_in, chop_out, a_pos, a_neg, b_pos, b_neg
    logic [3:0] held_code = '0;
    logic       reading = 1'b0;

    always @(integrate or chop_in or chop_out or a_pos or a_neg or b_pos or b_neg or code or reset
             or rstn) begin
        if (!reading) begin
            reading = 1'b1;
            #1 read_outputs();
            reading = 1'b0;
        end
    end

    task automatic account(input int count);
        logic a_on, b_on;
        if (count <= 0 || !held[6])
            return;
        a_on = held[3] | held[2];
        b_on = held[1] | held[0];
        chop_sum += held[5] == held[4] ? count : -count;
        chop_high += held[4] ? count : 0;
        if (a_on) begin
            a_cycles += count;
            a_last = mark - window_start + count - 1;
        end
        if (b_on) begin
            b_cycles += count;
            if (b_first < 0)
                b_first = mark - window_start;
        end
        both_cycles += a_on && b_on ? count : 0;
        a_charge += (int'(held[3]) - int'(held[2])) * count;
        b_charge += (int'(held[1]) - int'(held[0])) * count;
        window_cycles += count;
    endtask

    task automatic read_outputs();
        logic [6:0] now;
        now = {integrate, chop_in, chop_out, a_pos, a_neg, b_pos, b_neg};
        account(cycle - mark);

        if (rstn !== 1'b1) begin
            sum = 0.0;
            in_window = 1'b0;
            last_window_f1 = 1'b0;
            held_fault = "";
        end else begin
            if (reset === 1'b1) begin
                sum = 0.0;
                last_window_f1 = 1'b0;
                held_fault = "";
                if (integrate === 1'b1)
                    protocol_error("integrate and reset together");
                if ({a_pos, a_neg, b_pos, b_neg} !== 4'b0000)
                    protocol_error("reset while a source drives");
            end
            if (in_window && integrate === 1'b1 && code !== held_code)
                window_code_moved = 1'b1;
            if (integrate === 1'b1 && !in_window) begin
                report_held_fault();
                in_window = 1'b1;
                window_start = cycle;
                window_cycles = 0;
                chop_sum = 0;
                chop_high = 0;
                a_cycles = 0;
                b_cycles = 0;
                both_cycles = 0;
                a_last = -1;
                b_first = -1;
                a_charge = 0;
                b_charge = 0;
                window_code = code;
                window_code_moved = 1'b0;
            end else if (integrate !== 1'b1 && in_window) begin
                // A window cut by an abort, or by a restart whose reset rises at the same edge,
                // counts for nothing
                in_window = 1'b0;
                if (ready === 1'b1 && reset !== 1'b1)
                    close_window();
            end
        end

        check_wave(wave_a, now[3], now[2], "source A");
        check_wave(wave_b, now[1], now[0], "source B");
        held = now;
        held_code = code;
        mark = cycle;
    endtask

    task automatic report_held_fault();
        if (held_fault != "")
            protocol_error(held_fault);
        held_fault = "";
    endtask

    task automatic close_window();
        real weight;
        bit  f1, f2;
        string fault;
        fault = "";
        f1 = both_cycles == 0 && a_cycles == 8 * WINDOW && b_cycles == 8 * WINDOW
             && a_last < WINDOW_CYCLES / 2 && b_first >= WINDOW_CYCLES / 2;
        f2 = both_cycles == 16 * WINDOW && a_cycles == both_cycles && b_cycles == both_cycles;
        if (window_cycles != WINDOW_CYCLES)
            fault = {fault, $sformatf("window of %0d cycles; ", window_cycles)};
        if (chop_high * 2 != window_cycles)
            fault = {fault, $sformatf("chop_out high %0d of %0d cycles; ", chop_high, window_cycles)};
        if (a_charge != 0 || b_charge != 0)
            fault = {fault, "window with a net charge; "};
        if (window_code_moved)
            fault = {fault, "code moved in a window; "};
        if (!f1 && !f2) begin
            fault = {fault, $sformatf("window of no known tone (A %0d, B %0d, both %0d); ",
                                      a_cycles, b_cycles, both_cycles)};
        end else if (f1) begin
            if (chop_sum != window_cycles)
                fault = {fault, "f1 window not integrated with sign +1; "};
            if (last_window_f1)
                fault = {fault, "two f1 windows in a row; "};
            last_window_f1 = 1'b1;
            weight = 1.0 + offset_of(window_code) / 2.0;
            sum += chop_sum * weight / WINDOW_CYCLES;
        end else begin
            if (chop_sum != -window_cycles)
                fault = {fault, "f2 window not integrated with sign -1; "};
            if (!last_window_f1)
                fault = {fault, "f2 window without its f1 window; "};
            last_window_f1 = 1'b0;
            weight = 1.0 - offset_of(window_code) / 2.0;
            sum += chop_sum * weight / WINDOW_CYCLES;
            sum += sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
        end
        held_fault = fault;
    endtask

    always @(posedge strobe) begin
        report_held_fault();
        if (integrate !== 1'b0 || reset !== 1'b0 || chop_out !== 1'b0)
            protocol_error("strobe with integrate, reset or chop_out high");
        if (last_window_f1)
            protocol_error("strobe after an f1 window without its f2 window");
        decision <= #3 sum > 0.0;
    end

    // CASE BOOKKEEPING
    int cases = 0;
    int failures = 0;

    task automatic judge(input string name, input bit passed, input int errors_before,
                         input string detail);
        cases++;
        if (!passed || protocol_errors != errors_before) begin
            failures++;
            $display("FAIL %s: %s (%0d protocol errors)", name, detail,
                     protocol_errors - errors_before);
        end
    endtask

    // STEPS
    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Inputs change away from the clock edge, as a pin would change them
    task automatic set_ready(input logic level);
        @(posedge clk);
        #(HALF_PERIOD / 2) ready = level;
    endtask

    task automatic pulse_cal();
        @(posedge clk);
        #(HALF_PERIOD / 3) cal = 1'b1;
        cycles(6);
        #(HALF_PERIOD / 3) cal = 1'b0;
    endtask

    function automatic bit bracketed(input real at_mhz, input logic [3:0] locked);
        int below;
        if (^locked === 1'bx)
            return 0;
        if (at_mhz <= f0[0])
            return locked == 0;
        if (at_mhz >= f0[15])
            return locked == 15;
        below = 0;
        while (f0[below + 1] < at_mhz)
            below++;
        return locked == below || locked == below + 1;
    endfunction

    function automatic int nearest(input real at_mhz);
        int best;
        best = 0;
        for (int c = 1; c < 16; c++)
            if ($abs($ln(at_mhz / f0[c])) < $abs($ln(at_mhz / f0[best])))
                best = c;
        return best;
    endfunction

    task automatic halfway_through_last();
        int count;
        count = 0;
        while (dut.search.last_decision !== 1'b1 && count < LOCK_LIMIT) begin
            @(posedge clk);
            count++;
        end
        cycles(12 * PAIRS * (WINDOW + GUARD));
    endtask

    // Runs CAL and waits for done. Returns the cycles from CAL to done, or -1 on a hang.
    task automatic calibrate(output int taken);
        int count;
        int toggles;
        logic [14:0] held;
        pulse_cal();
        count = 6;
        while (done !== 1'b1 && count < LOCK_LIMIT) begin
            @(posedge clk);
            count++;
        end
        taken = done === 1'b1 ? count : -1;
        if (taken < 0)
            return;

        // Nothing toggles after done but the clock, once the code lines have parked
        cycles(PARK_CYCLES + 1);
        held = outputs;
        toggles = 0;
        repeat (IDLE_CYCLES) begin
            @(posedge clk);
            if (outputs !== held || dut.phase_counter.phase !== 5'd0)
                toggles++;
        end
        if (active !== 1'b0 || toggles != 0)
            protocol_error($sformatf("not idle after done (active %b, %0d toggles)", active, toggles));
        if (wave_a.pulse != 0 || wave_b.pulse != 0)
            protocol_error("a wave stopped after a + pulse");
    endtask

    task automatic lock_case(input string name, input real at_mhz, output logic [3:0] locked,
                             output int taken);
        int errors_at_start;
        errors_at_start = protocol_errors;
        target_mhz = at_mhz;
        calibrate(taken);
        locked = latched;
        judge(name, taken > 0 && bracketed(at_mhz, locked), errors_at_start,
              $sformatf("f_T %.4f MHz, code %0d, %0d cycles", at_mhz, locked, taken));
    endtask

    // CASES
    int    error_bins [0:2];
    real   worst_pct = 0.0;
    int    lock_cycles = 0;
    logic [3:0] locked;
    int    taken;

    task automatic sweep();
        real at_mhz;
        int  error;
        real miss;
        at_mhz = f0[0] * 0.97;
        while (at_mhz < f0[15] * 1.03) begin
            for (int s = 0; s < SEEDS; s++) begin
                lock_case($sformatf("sweep %.4f MHz, seed %0d", at_mhz, s), at_mhz, locked, taken);
                error = locked > nearest(at_mhz) ? locked - nearest(at_mhz) : nearest(at_mhz) - locked;
                error_bins[error > 2 ? 2 : error]++;
                miss = 100.0 * $abs(f0[locked] / at_mhz - 1.0);
                if (at_mhz >= f0[0] && at_mhz <= f0[15] && miss > worst_pct)
                    worst_pct = miss;
            end
            at_mhz *= 1.0 + STEP_PCT / 100.0;
        end
    endtask

    // CAL while ready is low, then ready bouncing once before it stays high
    task automatic cal_while_not_ready();
        int  errors_at_start, count, waited;
        bit  passed;
        string detail;
        errors_at_start = protocol_errors;
        passed = 1;
        detail = "";
        target_mhz = 1.62;
        set_ready(1'b0);
        cycles(50);
        pulse_cal();
        repeat (3000) begin
            @(posedge clk);
            if (done !== 1'b0 || stimulus !== 1'b0 || dut.search.searching !== 1'b0) begin
                passed = 0;
                detail = "activity while ready is low";
            end
        end
        if (active !== 1'b1) begin
            passed = 0;
            detail = "active not raised by CAL";
        end
        set_ready(1'b1);
        cycles(READY_WAIT / 2);
        set_ready(1'b0);
        cycles(20);
        set_ready(1'b1);
        waited = 0;
        while (dut.search.searching !== 1'b1 && waited < 4 * READY_WAIT) begin
            @(posedge clk);
            waited++;
            if (done !== 1'b0 || stimulus !== 1'b0) begin
                passed = 0;
                detail = "activity before the ready wait ran out";
            end
        end
        if (waited < READY_WAIT || waited > READY_WAIT + 6) begin
            passed = 0;
            detail = $sformatf("search began %0d cycles after ready", waited);
        end
        count = 0;
        while (done !== 1'b1 && count < LOCK_LIMIT) begin
            @(posedge clk);
            count++;
        end
        cycles(PARK_CYCLES);
        if (!bracketed(target_mhz, latched)) begin
            passed = 0;
            detail = $sformatf("latched code %0d", latched);
        end
        judge("CAL while ready is low", passed, errors_at_start, detail);
    endtask

    // ready falling in a short decision or halfway through the last one
    task automatic ready_falls(input string name, input bit in_last);
        int  errors_at_start, restore, tail;
        bit  passed;
        logic [3:0] held_code;
        string detail;
        errors_at_start = protocol_errors;
        passed = 1;
        detail = "";
        held_code = latched;
        target_mhz = held_code < 8 ? 1.75 : 1.25;
        pulse_cal();
        if (in_last) begin
            halfway_through_last();
        end else begin
            cycles(600);
        end
        if (active !== 1'b1) begin
            passed = 0;
            detail = "no search running";
        end
        #(HALF_PERIOD / 2) ready = 1'b0;
        restore = 0;
        while (code !== held_code && restore < 20) begin
            @(posedge clk);
            restore++;
        end
        tail = 0;
        while (active === 1'b1 && tail < 20) begin
            @(negedge clk);
            if (stimulus !== 1'b0 || code !== held_code)
                passed = 0;
            @(posedge clk);
            tail++;
        end
        if (restore > 4 || tail != 4) begin
            passed = 0;
            detail = $sformatf("code restored after %0d cycles, active fell %0d cycles after it",
                               restore, tail);
        end

        // The aborted calibration does not resume with ready
        cycles(20);
        set_ready(1'b1);
        repeat (READY_WAIT + 2000) begin
            @(posedge clk);
            if (active !== 1'b0 || done !== 1'b0 || latched !== held_code || stimulus !== 1'b0) begin
                passed = 0;
                detail = $sformatf("activity after the abort, latched code %0d of %0d", latched,
                                   held_code);
            end
        end
        judge(name, passed, errors_at_start, detail);
        lock_case({name, ", new CAL"}, target_mhz, locked, taken);
    endtask

    // CLK stopping mid-search
    task automatic clock_stops();
        int  errors_at_start;
        bit  passed;
        logic [14:0] held;
        logic [3:0]  held_code;
        string detail;
        errors_at_start = protocol_errors;
        passed = 1;
        detail = "";
        target_mhz = 1.45;
        pulse_cal();
        halfway_through_last();
        @(negedge clk);
        clock_running = 1'b0;
        held = outputs;
        held_code = latched;
        repeat (100) begin
            #(HALF_PERIOD * 7);
            if (outputs !== held || ^outputs === 1'bx) begin
                passed = 0;
                detail = $sformatf("outputs moved with no clock: %b to %b", held, outputs);
            end
            if (latched !== held_code) begin
                passed = 0;
                detail = $sformatf("latched code moved with no clock: %0d to %0d", held_code,
                                   latched);
            end
        end
        clock_running = 1'b1;
        cycles(500);
        judge("CLK stops mid-search", passed, errors_at_start, detail);
        lock_case("CLK stops mid-search, new CAL", 1.45, locked, taken);
    endtask

    // rstn in mid-search, with a CAL edge inside the reset and CAL high across its release
    task automatic reset_in_search();
        int  errors_at_start;
        bit  passed;
        logic [3:0] held_code;
        string detail;
        errors_at_start = protocol_errors;
        passed = 1;
        detail = "";
        target_mhz = 1.52;
        pulse_cal();
        cycles(2000);
        #(HALF_PERIOD / 2) rstn = 1'b0;
        #1;
        if (outputs !== 15'd0) begin
            passed = 0;
            detail = $sformatf("outputs %b 1 ns into the reset", outputs);
        end
        cycles(10);
        cal = 1'b1;
        cycles(10);
        cal = 1'b0;
        cycles(10);
        cal = 1'b1;
        cycles(10);
        if (outputs !== 15'd0) begin
            passed = 0;
            detail = $sformatf("outputs %b in the reset", outputs);
        end
        held_code = latched;
        #(HALF_PERIOD / 2) rstn = 1'b1;
        repeat (READY_WAIT + 3000) begin
            @(posedge clk);
            if (outputs !== 15'd0 || latched !== held_code) begin
                passed = 0;
                detail = "a calibration began with no CAL edge after the reset";
            end
        end
        cal = 1'b0;
        cycles(10);
        judge("rstn mid-search", passed, errors_at_start, detail);
        lock_case("rstn mid-search, new CAL", 1.52, locked, taken);
    endtask

    // MAIN
    initial begin
        int errors_at_start;

        // Outputs are unknown until the first reset
        cycles(3);
        #(HALF_PERIOD / 2) rstn = 1'b0;
        cycles(4);
        #(HALF_PERIOD / 2) rstn = 1'b1;
        ready = 1'b1;
        cycles(READY_WAIT + 20);

        // Lock time at 1.5 MHz
        lock_case("lock at 1.5 MHz", 1.5, locked, taken);
        lock_cycles = taken;

        sweep();

        cal_while_not_ready();
        ready_falls("ready falls in a short decision", 1'b0);
        ready_falls("ready falls in the last decision", 1'b1);
        clock_stops();
        reset_in_search();

        errors_at_start = protocol_errors;
        judge("outputs known from the first reset", x_errors == 0, errors_at_start,
              $sformatf("%0d unknown output events", x_errors));
        judge("code lines parked after every fall of active", park_errors == 0, errors_at_start,
              $sformatf("%0d readings off", park_errors));
        judge("code lines equal to the latch whenever active rises", match_errors == 0,
              errors_at_start, $sformatf("%0d rises off", match_errors));

        $display("lock_error_0 = %0d", error_bins[0]);
        $display("lock_error_1 = %0d", error_bins[1]);
        $display("lock_error_2up = %0d", error_bins[2]);
        $display("lock_worst_pct = %.4f", worst_pct);
        $display("lock_cycles = %0d", lock_cycles);
        $display("logic_cases = %0d", cases);
        $display("logic_failures = %0d", failures);
        $finish;
    end

endmodule
