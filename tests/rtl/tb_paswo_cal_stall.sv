// =============================================================================
// tb_paswo_cal_stall.sv : a stopped divider reads as zero counts
// =============================================================================
`timescale 1ns / 1fs

module tb_paswo_cal_stall;

    localparam real ClkPeriod = 25.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        osc_on = 1'b0;
    logic [12:0] target = 13'd5051;
    logic [1:0]  win_sel = 2'b10;
    logic        tank_div4;
    logic        stalled = 1'b0;
    logic [6:0]  code;
    logic        osc_en, div_en, busy, done;
    logic [12:0] count;

    int passed = 0;
    int failed = 0;

    always #(ClkPeriod / 2.0) clk = ~clk;

    paswo_cal dut (
        .clk(clk), .rst_n(rst_n), .start(start), .osc_on(osc_on), .target(target), .win_sel(win_sel),
        .div4(tank_div4 & ~stalled), .code(code), .osc_en(osc_en), .div_en(div_en), .busy(busy),
        .done(done), .count(count)
    );

    tb_oscillator tank (.code(code), .osc_en(osc_en), .div_en(div_en), .div4(tank_div4));

    task automatic check(input string what, input bit ok);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // Every count that the logic publishes during an event
    task automatic event_counts(output int reads, output int nonzero);
        logic [12:0] last;
        reads = 0;
        nonzero = 0;
        last = count;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!done) begin
            @(negedge clk);
            if (dut.state == dut.Read && dut.timer == 0) begin
                @(negedge clk);
                reads++;
                if (count != 0) nonzero++;
            end
        end
    endtask

    int reads, nonzero;

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        tank.scale = 160.0;

        // Running divider
        event_counts(reads, nonzero);
        check($sformatf("running divider: %0d of %0d reads were zero", reads - nonzero, reads), reads == 8 && nonzero == 8);
        check($sformatf("running divider ended at code %0d, expected 37", code), code == 7'd37);

        // Stopped divider
        stalled = 1'b1;
        event_counts(reads, nonzero);
        check($sformatf("stopped divider: %0d of %0d reads were not zero", nonzero, reads), reads == 8 && nonzero == 0);
        check($sformatf("stopped divider ended at code %0d, expected 0", code), code == 7'd0);

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
