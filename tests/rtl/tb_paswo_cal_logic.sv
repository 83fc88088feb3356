// =============================================================================
// tb_paswo_cal_logic.sv : self-checking bench of paswo_cal around the model
// =============================================================================
`timescale 1ns / 1fs

module tb_paswo_cal_logic;

    // -------------------------------------------------------------------------
    // Clock and event timing
    // -------------------------------------------------------------------------
    localparam real ClkPeriod     = 25.0;     // ns, 40 MHz
    localparam int  StartupCycles = 8;
    localparam int  SettleCycles  = 2;
    localparam int  ReadCycles    = 2;
    localparam int  Steps         = 8;        // seven bits and the neighbour
    localparam real TimeLimit     = 1.5e7;    // ns, about 115 events at 640 cycles

    // Bench clock on div4 for the full-scale count, 8190.5 counts per 16 us
    localparam real FastHalfPeriod = 16000.0 / 8190.5 / 4.0;

    logic        clk     = 1'b0;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic        osc_on  = 1'b0;
    logic [12:0] target  = '0;
    logic [1:0]  win_sel = 2'b00;
    wire         div4;
    logic [6:0]  code;
    logic        osc_en, div_en, busy, done;
    logic [12:0] count;

    always #(ClkPeriod / 2.0) clk = ~clk;

    paswo_cal dut (.*);

    paswo_osc_model osc (.code(code), .en(osc_en), .div_en(div_en), .div4(div4));

    initial begin
        #(TimeLimit);
        $fatal(1, "tb_paswo_cal_logic: still running after %0.0f us of simulated time", TimeLimit / 1000.0);
    end

    logic fast_div4    = 1'b0;
    bit   fast_running = 1'b0;

    always begin
        wait (fast_running);
        #(FastHalfPeriod) fast_div4 = ~fast_div4;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;

    task automatic check(input string name, input bit ok, input string detail);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s", name, detail);
        end
    endtask

    // -------------------------------------------------------------------------
    // Expected counts and codes from the model
    // -------------------------------------------------------------------------
    function automatic int window_cycles(input logic [1:0] select);
        case (select)
            2'b01:   return 64;
            2'b10:   return 4;
            default: return 640;
        endcase
    endfunction

    function automatic real model_count(input int bank, input int cycles);
        logic [6:0] bits;
        bits = bank[6:0];
        return osc.rf_hz(bits, 1'b1) * cycles * ClkPeriod * 1.0e-9 / 8.0;
    endfunction

    function automatic int target_between(input int bank, input real fraction, input int cycles);
        real upper, lower;
        upper = model_count(bank, cycles);
        lower = model_count(bank + 1, cycles);
        return $rtoi(upper - fraction * (upper - lower) + 0.5);
    endfunction

    function automatic real distance(input real value, input real goal);
        return (value > goal) ? value - goal : goal - value;
    endfunction

    // The nearest code by the model, a tie going to the lower code. Every
    // measured count may be one off, so the answer is certain only when the
    // runner-up is at least two counts farther away.
    task automatic model_code(input int goal, input int cycles, output int best, output int runner_up,
                              output bit certain);
        real best_distance, runner_distance, here;
        best            = 0;
        runner_up       = 1;
        best_distance   = 1.0e9;
        runner_distance = 1.0e9;
        for (int bank = 0; bank < 128; bank++) begin
            here = distance(model_count(bank, cycles), goal);
            if (here < best_distance) begin
                runner_up       = best;
                runner_distance = best_distance;
                best            = bank;
                best_distance   = here;
            end else if (here < runner_distance) begin
                runner_up       = bank;
                runner_distance = here;
            end
        end
        certain = (runner_distance - best_distance) >= 2.0;
    endtask

    // -------------------------------------------------------------------------
    // Search rule
    // -------------------------------------------------------------------------
    function automatic int next_trial(input int trial, input real measured, input int goal, input int step);
        int bit_value, kept;
        bit_value = 1 << (6 - step);
        kept      = (measured > goal) ? trial : trial & ~bit_value;
        if (step < 6) return kept | (bit_value >> 1);
        if (measured > goal) return (trial == 127) ? 127 : trial + 1;
        return kept;
    endfunction

    function automatic int nearer(input int code_a, input real count_a, input int code_b, input real count_b,
                                  input int goal);
        int  lower, upper;
        real lower_distance, upper_distance;
        if (code_a == code_b) return code_a;
        lower          = (code_a < code_b) ? code_a : code_b;
        upper          = (code_a < code_b) ? code_b : code_a;
        lower_distance = distance((code_a < code_b) ? count_a : count_b, goal);
        upper_distance = distance((code_a < code_b) ? count_b : count_a, goal);
        return (upper_distance < lower_distance) ? upper : lower;
    endfunction

    // -------------------------------------------------------------------------
    // Special conditions of one event
    // -------------------------------------------------------------------------
    // div4 is forced low in window stop_window at stop_fraction of its
    // length. Steps means never, and -1 means before the event. With
    // stop_at_open set, div4 is forced low instead at its first falling edge
    // after gate_sync rises in that window, before the counter restarts. The
    // bench clock's counts replace the model's while fixed_count is not
    // negative.
    int  stop_window   = Steps;
    real stop_fraction = 0.5;
    bit  stop_at_open  = 1'b0;
    real fixed_count   = -1.0;
    int  start_pulses [0:3] = '{-1, -1, -1, -1};

    function automatic int stop_cycle(input int cycles);
        if (stop_window < 0 || stop_window >= Steps || stop_at_open) return -1;
        return StartupCycles + SettleCycles + stop_window * (SettleCycles + cycles + ReadCycles)
               + $rtoi(stop_fraction * cycles);
    endfunction

    // The last two div8 edges before the stop are sampled but never counted,
    // because the gate reaches the counter through two flip-flops.
    function automatic real expected_count(input int step, input int bank, input int cycles);
        if (fixed_count >= 0.0)  return fixed_count;
        if (step < stop_window)  return model_count(bank, cycles);
        if (stop_at_open)        return 0.0;
        if (step == stop_window) return model_count(bank, cycles) * ($rtoi(stop_fraction * cycles) + 0.5) / cycles - 2.0;
        return 0.0;
    endfunction

    function automatic real count_tolerance(input int step);
        if (fixed_count >= 0.0 || step < stop_window) return 1.0;
        if (step == stop_window && !stop_at_open) return 2.0;
        return 0.0;
    endfunction

    function automatic int search_on_model(input int goal, input int cycles);
        int  trial, previous;
        real measured, previous_count;
        trial          = 64;
        previous       = 64;
        previous_count = 0.0;
        for (int step = 0; step < Steps - 1; step++) begin
            measured = expected_count(step, trial, cycles);
            if (step == Steps - 2) begin
                previous       = trial;
                previous_count = measured;
            end
            trial = next_trial(trial, measured, goal, step);
        end
        return nearer(previous, previous_count, trial, expected_count(Steps - 1, trial, cycles), goal);
    endfunction

    // -------------------------------------------------------------------------
    // One event
    // -------------------------------------------------------------------------
    logic [6:0] trial_code  [0:Steps-1];
    int         trial_count [0:Steps-1];
    int         event_cycles;
    int         kept_seen    [0:6];
    int         cleared_seen [0:6];

    task automatic launch(input int goal, input logic [1:0] select);
        @(negedge clk);
        target  = goal[12:0];
        win_sel = select;
        start   = 1'b1;
        @(negedge clk);
        start   = 1'b0;
    endtask

    // Samples fall on the falling clk edge after clk edge j of the event,
    // edge 0 being the one that took start.
    task automatic observe(input string name, input int cycles);
        int  length, step_length, done_at, done_pulses, wrong_enable, stop_at, open_at;
        bit  pulse;

        step_length  = SettleCycles + cycles + ReadCycles;
        length       = StartupCycles + Steps * step_length;
        stop_at      = stop_cycle(cycles);
        open_at      = stop_at_open ? StartupCycles + SettleCycles + stop_window * step_length : -1;
        event_cycles = 0;
        done_at      = 0;
        done_pulses  = 0;
        wrong_enable = 0;
        for (int step = 0; step < Steps; step++) begin
            trial_code[step]  = 'x;
            trial_count[step] = -1;
        end

        check({name, ", start"}, busy === 1'b1 && div_en === 1'b1 && osc_en === 1'b1,
              $sformatf("busy %b div_en %b osc_en %b after start", busy, div_en, osc_en));

        for (int j = 1; j <= 2 * length && (j <= length + 2 || busy === 1'b1); j++) begin
            @(negedge clk);
            if (j == stop_at) force div4 = 1'b0;

            // Armed a cycle ahead, while the gate is still low
            if (j == open_at - 1)
                fork
                    begin
                        @(posedge dut.gate_sync);
                        @(negedge div4);
                        force div4 = 1'b0;
                    end
                join_none

            pulse = 1'b0;
            for (int p = 0; p < 4; p++) if (start_pulses[p] == j) pulse = 1'b1;
            start = pulse;

            for (int step = 0; step < Steps; step++) begin
                if (j == StartupCycles + SettleCycles + step * step_length) trial_code[step] = code;
                if (j == StartupCycles + (step + 1) * step_length) trial_count[step] = count;
            end

            if (done === 1'b1) begin
                done_pulses++;
                if (done_at == 0) done_at = j;
            end
            if (busy !== 1'b1 && event_cycles == 0) event_cycles = j;
            if (busy === 1'b1 && (osc_en !== 1'b1 || div_en !== 1'b1)) wrong_enable++;
        end
        start = 1'b0;

        check({name, ", event length"}, event_cycles == length,
              $sformatf("busy for %0d clk cycles, expected %0d", event_cycles, length));
        check({name, ", done"}, done_pulses == 1 && done_at == length,
              $sformatf("%0d done pulses, first at cycle %0d, expected one at %0d", done_pulses, done_at, length));
        check({name, ", enables while busy"}, wrong_enable == 0,
              $sformatf("osc_en or div_en low in %0d busy cycles", wrong_enable));
        check({name, ", enables after done"}, div_en === 1'b0 && osc_en === osc_on,
              $sformatf("div_en %b osc_en %b with osc_on %b", div_en, osc_en, osc_on));
    endtask

    task automatic judge(input string name, input int goal, input int cycles, input bit expect_code);
        real expected, tolerance;
        int  next, previous_total, best, runner_up, chosen;
        bit  certain;

        // Counts
        previous_total = -1;
        for (int step = 0; step < Steps; step++) begin
            expected  = expected_count(step, trial_code[step], cycles);
            tolerance = count_tolerance(step);
            if (step > stop_window || (step == stop_window && stop_at_open))
                check($sformatf("%s, stalled window %0d reads zero", name, step),
                      trial_count[step] == 0,
                      $sformatf("count %0d, previous window %0d", trial_count[step], previous_total));
            else
                check($sformatf("%s, window %0d count", name, step),
                      trial_count[step] >= 0 && distance(trial_count[step], expected) <= tolerance,
                      $sformatf("code %0d count %0d, expected %.2f", trial_code[step], trial_count[step], expected));
            previous_total = trial_count[step];
        end

        // Bit decisions
        check($sformatf("%s, first trial", name), trial_code[0] === 7'd64,
              $sformatf("code %0d, expected 64", trial_code[0]));
        for (int step = 0; step < Steps - 1; step++) begin
            next = next_trial(trial_code[step], trial_count[step], goal, step);
            check($sformatf("%s, bit %0d decision", name, 6 - step), trial_code[step + 1] === next[6:0],
                  $sformatf("count %0d against %0d at code %0d, next code %0d, expected %0d",
                            trial_count[step], goal, trial_code[step], trial_code[step + 1], next));
            if (trial_count[step] > goal) kept_seen[6 - step]++;
            else                          cleared_seen[6 - step]++;
        end

        // Nearer-code choice
        chosen = nearer(trial_code[Steps - 2], trial_count[Steps - 2], trial_code[Steps - 1],
                        trial_count[Steps - 1], goal);
        check($sformatf("%s, nearer code", name), code === chosen[6:0],
              $sformatf("codes %0d and %0d counted %0d and %0d against %0d, kept %0d, expected %0d",
                        trial_code[Steps - 2], trial_code[Steps - 1], trial_count[Steps - 2],
                        trial_count[Steps - 1], goal, code, chosen));
        check($sformatf("%s, count output", name), count === trial_count[Steps - 1][12:0],
              $sformatf("count %0d after done, last window %0d", count, trial_count[Steps - 1]));

        // Final code from the model
        if (stop_window < Steps) begin
            best = search_on_model(goal, cycles);
            check($sformatf("%s, final code", name), code === best[6:0],
                  $sformatf("code %0d, expected %0d", code, best));
        end else if (expect_code) begin
            model_code(goal, cycles, best, runner_up, certain);
            if (certain)
                check($sformatf("%s, final code", name), code === best[6:0],
                      $sformatf("code %0d, model %0d", code, best));
            else
                check($sformatf("%s, final code", name), code === best[6:0] || code === runner_up[6:0],
                      $sformatf("code %0d, model %0d or %0d within a count", code, best, runner_up));
        end

        $display("%-34s target %4d  window %3d  code %3d  counts %4d %4d %4d %4d %4d %4d %4d %4d",
                 name, goal, cycles, code, trial_count[0], trial_count[1], trial_count[2],
                 trial_count[3], trial_count[4], trial_count[5], trial_count[6], trial_count[7]);
    endtask

    task automatic run_event(input string name, input int goal, input logic [1:0] select, input bit expect_code);
        launch(goal, select);
        observe(name, window_cycles(select));
        judge(name, goal, window_cycles(select), expect_code);
    endtask

    // -------------------------------------------------------------------------
    // Reset and hold
    // -------------------------------------------------------------------------
    task automatic check_reset_values(input string name);
        logic [24:0] outputs;
        outputs = {code, osc_en, div_en, busy, done, count};
        check(name, outputs === '0, $sformatf("outputs %b, expected all zero", outputs));
    endtask

    // A fresh reset before both runs of a pair makes the second run repeat
    // the first one's window phases, so its counts can be predicted exactly.
    task automatic restart_logic();
        @(negedge clk) rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
    endtask

    // osc_en is registered once, so it may follow osc_on one cycle late.
    task automatic hold(input string name, input int cycles, input logic [6:0] held_code,
                        input logic [12:0] held_count);
        int wrong_code, wrong_count, wrong_osc, wrong_div, wrong_busy;
        wrong_code  = 0;
        wrong_count = 0;
        wrong_osc   = 0;
        wrong_div   = 0;
        wrong_busy  = 0;
        repeat (2) @(negedge clk);
        repeat (cycles) begin
            @(negedge clk);
            if (code !== held_code)            wrong_code++;
            if (count !== held_count)          wrong_count++;
            if (osc_en !== osc_on)             wrong_osc++;
            if (div_en !== 1'b0)               wrong_div++;
            if (busy !== 1'b0 || done !== 1'b0) wrong_busy++;
        end
        check({name, ", code held"}, wrong_code == 0,
              $sformatf("code left %0d in %0d of %0d cycles", held_code, wrong_code, cycles));
        check({name, ", count held"}, wrong_count == 0,
              $sformatf("count left %0d in %0d of %0d cycles", held_count, wrong_count, cycles));
        check({name, ", osc_en follows osc_on"}, wrong_osc == 0,
              $sformatf("osc_en differed from osc_on %b in %0d cycles", osc_on, wrong_osc));
        check({name, ", div_en low"}, wrong_div == 0, $sformatf("div_en high in %0d cycles", wrong_div));
        check({name, ", idle"}, wrong_busy == 0, $sformatf("busy or done high in %0d cycles", wrong_busy));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    real         event_us [0:2];
    int          goal, low_goal, high_goal, probe_code, lower_count, upper_count, step_length;
    bit          found;
    logic [6:0]  calibrated;
    logic [12:0] calibrated_count;

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // Window lengths
        run_event("code 37 at 0.25, window 00", target_between(37, 0.25, 640), 2'b00, 1'b1);
        event_us[0] = event_cycles * ClkPeriod / 1000.0;
        run_event("code 37 at 0.25, window 01", target_between(37, 0.25, 64), 2'b01, 1'b0);
        event_us[1] = event_cycles * ClkPeriod / 1000.0;
        run_event("code 37 at 0.25, window 10", target_between(37, 0.25, 4), 2'b10, 1'b0);
        event_us[2] = event_cycles * ClkPeriod / 1000.0;
        run_event("code 90 at 0.75, window 11", target_between(90, 0.75, 640), 2'b11, 1'b1);
        run_event("largest target, window 01", 8191, 2'b01, 1'b0);
        run_event("smallest target, window 10", 0, 2'b10, 1'b0);

        // Targets across the band
        low_goal  = $rtoi(model_count(127, 640)) - 8;
        high_goal = $rtoi(model_count(0, 640)) + 8;
        for (int i = 0; i < 6; i++)
            run_event($sformatf("sweep %0d", i), low_goal + (i * (high_goal - low_goal)) / 5, 2'b00, 1'b1);
        run_event("code 0 at 0.80", target_between(0, 0.8, 640), 2'b00, 1'b1);
        run_event("code 126 at 0.30", target_between(126, 0.3, 640), 2'b00, 1'b1);

        // Beyond the band
        run_event("above the band", $rtoi(model_count(0, 640)) + 30, 2'b00, 1'b1);
        check("above the band ends at code 0", code === 7'd0, $sformatf("code %0d", code));
        run_event("largest target", 8191, 2'b00, 1'b1);
        check("largest target ends at code 0", code === 7'd0, $sformatf("code %0d", code));
        run_event("below the band", $rtoi(model_count(127, 640)) - 30, 2'b00, 1'b1);
        check("below the band ends at code 127", code === 7'd127, $sformatf("code %0d", code));
        run_event("smallest target", 0, 2'b00, 1'b1);
        check("smallest target ends at code 127", code === 7'd127, $sformatf("code %0d", code));

        // Nearer-code choice, bit 0 cleared (even c) and kept (odd c)
        for (int i = 0; i < 2; i++) begin
            probe_code = (i == 0) ? 50 : 77;
            run_event($sformatf("nearer of %0d and %0d is %0d", probe_code, probe_code + 1, probe_code),
                      target_between(probe_code, 0.25, 640), 2'b00, 1'b1);
            check($sformatf("nearer of %0d and %0d, lower kept", probe_code, probe_code + 1),
                  code === probe_code[6:0], $sformatf("code %0d", code));
            run_event($sformatf("nearer of %0d and %0d is %0d", probe_code, probe_code + 1, probe_code + 1),
                      target_between(probe_code, 0.75, 640), 2'b00, 1'b1);
            check($sformatf("nearer of %0d and %0d, upper kept", probe_code, probe_code + 1),
                  code === probe_code[6:0] + 7'd1, $sformatf("code %0d", code));
        end

        // Tie, bit 0 cleared (even c) and kept (odd c)
        // A probe at the model's midpoint gives the two counts. Where their sum
        // is even, its half lies exactly between them, and the repeated run
        // must keep the lower code.
        for (int parity = 0; parity < 2; parity++) begin
            found = 1'b0;
            for (int attempt = 0; attempt < 4 && !found; attempt++) begin
                probe_code = 40 + 2 * attempt + parity;
                restart_logic();
                run_event($sformatf("tie probe at %0d", probe_code), target_between(probe_code, 0.5, 640),
                          2'b00, 1'b1);
                lower_count = -1;
                upper_count = -1;
                for (int step = Steps - 2; step < Steps; step++) begin
                    if (trial_code[step] === probe_code[6:0])        lower_count = trial_count[step];
                    if (trial_code[step] === probe_code[6:0] + 7'd1) upper_count = trial_count[step];
                end
                found = lower_count >= 0 && upper_count >= 0 && (lower_count + upper_count) % 2 == 0;
            end
            check($sformatf("tie at %s c found", parity ? "odd" : "even"), found,
                  "no probe gave two counts with an even sum");
            if (found) begin
                goal = (lower_count + upper_count) / 2;
                restart_logic();
                run_event($sformatf("tie of %0d and %0d", probe_code, probe_code + 1), goal, 2'b00, 1'b1);
                for (int step = Steps - 2; step < Steps; step++) begin
                    if (trial_code[step] === probe_code[6:0])        lower_count = trial_count[step];
                    if (trial_code[step] === probe_code[6:0] + 7'd1) upper_count = trial_count[step];
                end
                check($sformatf("tie of %0d and %0d, equal distances", probe_code, probe_code + 1),
                      goal - upper_count == lower_count - goal,
                      $sformatf("counts %0d and %0d against %0d", lower_count, upper_count, goal));
                check($sformatf("tie of %0d and %0d, lower kept", probe_code, probe_code + 1),
                      code === probe_code[6:0], $sformatf("code %0d", code));
            end
        end

        // Count equal to the target
        // The probe runs up to the first count, which the repeated run takes as
        // its target.
        step_length = SettleCycles + 640 + ReadCycles;
        restart_logic();
        launch(target_between(64, 0.0, 640), 2'b00);
        repeat (StartupCycles + step_length) @(negedge clk);
        goal = count;
        restart_logic();
        run_event("count equal to the target", goal, 2'b00, 1'b1);
        check("count equal to the target, reached", trial_count[0] == goal,
              $sformatf("first count %0d against %0d", trial_count[0], goal));
        check("count equal to the target, bit 6 cleared", trial_code[1] === 7'd32,
              $sformatf("second trial %0d", trial_code[1]));

        // Start while busy, in start-up, a window, a read and the last cycle
        start_pulses = '{3, StartupCycles + SettleCycles + 320, StartupCycles + 2 * step_length - 1,
                         StartupCycles + Steps * step_length - 1};
        run_event("start while busy", target_between(37, 0.25, 640), 2'b00, 1'b1);
        start_pulses = '{-1, -1, -1, -1};

        // Reset in the middle of window 2, away from a clk edge
        launch(target_between(37, 0.25, 640), 2'b00);
        repeat (StartupCycles + SettleCycles + 2 * step_length + 320) @(negedge clk);
        #3 rst_n = 1'b0;
        #1 check_reset_values("reset during a search, asserted");
        repeat (4) @(negedge clk);
        check_reset_values("reset during a search, held");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_reset_values("reset during a search, released");
        run_event("search after the reset", target_between(37, 0.25, 640), 2'b00, 1'b1);

        // osc_on cycled per packet, then held across an event
        calibrated       = code;
        calibrated_count = count;
        for (int packet = 0; packet < 3; packet++) begin
            osc_on = 1'b1;
            hold($sformatf("packet %0d, osc_on high", packet), 100, calibrated, calibrated_count);
            osc_on = 1'b0;
            hold($sformatf("packet %0d, osc_on low", packet), 400, calibrated, calibrated_count);
        end
        osc_on = 1'b1;
        repeat (20) @(negedge clk);
        run_event("event with osc_on high", target_between(37, 0.25, 640), 2'b00, 1'b1);
        check("event with osc_on high, same code", code === calibrated,
              $sformatf("code %0d, first event %0d", code, calibrated));
        hold("after the event with osc_on high", 400, code, count);
        osc_on = 1'b0;
        hold("osc_on low again", 40, code, count);

        // Divider stopped in the middle of window 3
        stop_window   = 3;
        stop_fraction = 0.5;
        run_event("divider stopped in window 3", target_between(37, 0.25, 640), 2'b00, 1'b1);
        release div4;
        stop_window = Steps;
        run_event("search after the stopped divider", target_between(37, 0.25, 640), 2'b00, 1'b1);

        // Divider stopped as window 3 opens, short and default windows
        // The counter still holds window 2's total, which must read as zero.
        // A target a tenth under the band keeps bits 6 to 4 for certain, so a
        // stale total would keep bit 3 as well.
        stop_window  = 3;
        stop_at_open = 1'b1;
        for (int i = 0; i < 2; i++) begin
            run_event($sformatf("divider stopped at open, window %s", i ? "00" : "10"),
                      $rtoi(0.9 * model_count(127, i ? 640 : 4)), i ? 2'b00 : 2'b10, 1'b1);
            check($sformatf("divider stopped at open, window %s, before the first count", i ? "00" : "10"),
                  dut.gate_sync === 1'b1 && dut.gate_last === 1'b0,
                  $sformatf("gate_sync %b gate_last %b", dut.gate_sync, dut.gate_last));
            release div4;
        end
        stop_window  = Steps;
        stop_at_open = 1'b0;
        run_event("search after the stop at open", target_between(37, 0.25, 640), 2'b00, 1'b1);

        // Divider stopped for a whole event
        force div4 = 1'b0;
        stop_window = -1;
        run_event("divider stopped throughout", target_between(37, 0.25, 640), 2'b00, 1'b1);
        release div4;
        stop_window = Steps;

        // Full-scale count from a bench clock on div4
        fixed_count  = 8190.5;
        fast_running = 1'b1;
        force div4 = fast_div4;
        run_event("full-scale count", 8191, 2'b00, 1'b0);
        release div4;
        fast_running = 1'b0;
        fixed_count  = -1.0;

        // Every bit kept and cleared
        for (int b = 6; b >= 0; b--) begin
            check($sformatf("bit %0d seen kept", b), kept_seen[b] > 0, "in no event");
            check($sformatf("bit %0d seen cleared", b), cleared_seen[b] > 0, "in no event");
        end

        $display("event_us_win640 = %.3f", event_us[0]);
        $display("event_us_win64 = %.3f", event_us[1]);
        $display("event_us_win4 = %.3f", event_us[2]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
