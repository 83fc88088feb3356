// =============================================================================
// tb_paswo_cal_hold.sv : code held while osc_on cycles the oscillator
// =============================================================================
`timescale 1ns / 1fs

module tb_paswo_cal_hold;

    localparam real ClkPeriod = 25.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        osc_on = 1'b0;
    logic [12:0] target = 13'd5051;
    logic [1:0]  win_sel = 2'b10;
    logic        div4;
    logic [6:0]  code;
    logic        osc_en, div_en, busy, done;
    logic [12:0] count;

    int passed = 0;
    int failed = 0;

    always #(ClkPeriod / 2.0) clk = ~clk;

    paswo_cal dut (.*);

    tb_oscillator tank (.code(code), .osc_en(osc_en), .div_en(div_en), .div4(div4));

    task automatic check(input string what, input bit ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Watch over a span of clk cycles
    // -------------------------------------------------------------------------
    // Two cycles are allowed for osc_en to follow osc_on, because osc_on is
    // registered once and the check samples on the falling edge.
    task automatic hold(input int cycles, input logic [6:0] held, input logic enable);
        int wrong_code = 0, wrong_osc = 0, wrong_div = 0;
        repeat (2) @(negedge clk);
        repeat (cycles) begin
            @(negedge clk);
            if (code !== held)     wrong_code++;
            if (osc_en !== enable) wrong_osc++;
            if (div_en !== 1'b0)   wrong_div++;
        end
        check($sformatf("code left %0d in %0d cycles", held, wrong_code), wrong_code == 0);
        check($sformatf("osc_en differed from %b in %0d cycles", enable, wrong_osc), wrong_osc == 0);
        check($sformatf("div_en rose in %0d cycles", wrong_div), wrong_div == 0);
    endtask

    logic [6:0] calibrated;

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        tank.scale = 160.0;

        // Calibration event
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (done);
        calibrated = code;
        check($sformatf("event ended at code %0d, expected 37", code), code == 7'd37);

        // Packet on, off for 10 us, on again
        osc_on = 1'b1;
        hold(100, calibrated, 1'b1);
        osc_on = 1'b0;
        hold(400, calibrated, 1'b0);
        osc_on = 1'b1;
        hold(100, calibrated, 1'b1);

        // Event started while the oscillator is on keeps osc_en high
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        check("start refused while osc_on", busy && div_en);
        while (!done) begin
            @(negedge clk);
            check("osc_en fell during the event", osc_en);
        end
        check($sformatf("second event ended at code %0d", code), code == calibrated);
        hold(40, calibrated, 1'b1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
