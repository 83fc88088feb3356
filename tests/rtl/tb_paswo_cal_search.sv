// =============================================================================
// tb_paswo_cal_search.sv : nearer-code search against the behavioural tank
// =============================================================================
`timescale 1ns / 1fs

module tb_paswo_cal_search;

    localparam real ClkPeriod = 25.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        osc_on = 1'b0;
    logic [12:0] target = '0;
    logic [1:0]  win_sel = 2'b00;
    logic        div4;
    logic [6:0]  code;
    logic        osc_en, div_en, busy, done;
    logic [12:0] count;

    int passed = 0;
    int failed = 0;

    always #(ClkPeriod / 2.0) clk = ~clk;

    paswo_cal dut (.*);

    tb_oscillator tank (.code(code), .osc_en(osc_en), .div_en(div_en), .div4(div4));

    // -------------------------------------------------------------------------
    // Windows and measured codes
    // -------------------------------------------------------------------------
    int         windows;
    logic [6:0] gated_code;

    always @(posedge dut.gate) begin
        windows    = windows + 1;
        gated_code = code;
    end

    // -------------------------------------------------------------------------
    // Expected result from ideal counts
    // -------------------------------------------------------------------------
    function automatic real ideal_count(input int bank, input int cycles);
        return tank.rf_hz(bank) * cycles * ClkPeriod * 1.0e-9 / 8.0;
    endfunction

    task automatic nearer_code(input int goal, input int cycles, output int bank, output real margin);
        real low, high;
        bank   = -1;
        margin = 0.0;
        if (goal >= ideal_count(0, cycles)) begin
            bank   = 0;
            margin = goal - ideal_count(0, cycles);
        end else if (goal < ideal_count(127, cycles)) begin
            bank   = 127;
            margin = ideal_count(127, cycles) - goal;
        end else begin
            for (int trial = 0; trial < 127; trial++) begin
                low  = ideal_count(trial, cycles);
                high = ideal_count(trial + 1, cycles);
                if (goal < low && goal >= high) begin
                    bank   = ((low - goal) > (goal - high)) ? trial + 1 : trial;
                    margin = ((low - goal) > (goal - high)) ? (low - goal) - (goal - high)
                                                            : (goal - high) - (low - goal);
                end
            end
        end
    endtask

    function automatic int fraction_target(input int bank, input real fraction, input int cycles);
        return $rtoi(ideal_count(bank, cycles)
                     - fraction * (ideal_count(bank, cycles) - ideal_count(bank + 1, cycles)));
    endfunction

    // -------------------------------------------------------------------------
    // One event
    // -------------------------------------------------------------------------
    task automatic check(input string what, input bit ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic run_event(input int goal, input logic [1:0] select, input int cycles);
        int   expected;
        real  margin;
        real  last_ideal;

        nearer_code(goal, cycles, expected, margin);
        target   = goal[12:0];
        win_sel  = select;
        windows  = 0;

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        @(negedge clk);

        last_ideal = ideal_count(gated_code, cycles);
        $display("window %0d target %0d code %0d expected %0d margin %.1f count %0d ideal %.1f",
                 cycles, goal, code, expected, margin, count, last_ideal);
        // A margin under 2 counts lets the +-1 count quantisation decide.
        check($sformatf("target %0d margin %.1f too small", goal, margin), margin >= 2.0);
        check($sformatf("target %0d code %0d, expected %0d", goal, code, expected),
              code == expected[6:0]);
        check($sformatf("target %0d took %0d windows", goal, windows), windows == 8);
        check($sformatf("target %0d count %0d, ideal %.1f", goal, count, last_ideal),
              count >= last_ideal - 1.0 && count <= last_ideal + 1.0);
        check($sformatf("target %0d left the enables on", goal), !busy && !div_en && !osc_en);
    endtask

    // -------------------------------------------------------------------------
    // Targets
    // -------------------------------------------------------------------------
    task automatic run_targets(input logic [1:0] select, input int cycles);
        run_event($rtoi(ideal_count(0, cycles)) + 30, select, cycles);
        run_event($rtoi(ideal_count(127, cycles)) - 30, select, cycles);
        run_event(fraction_target(0, 0.8, cycles), select, cycles);
        run_event(fraction_target(37, 0.25, cycles), select, cycles);
        run_event(fraction_target(90, 0.75, cycles), select, cycles);
        run_event(fraction_target(126, 0.3, cycles), select, cycles);
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);

        tank.scale = 1.0;
        run_targets(2'b00, 640);

        tank.scale = 160.0;
        run_targets(2'b10, 4);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
