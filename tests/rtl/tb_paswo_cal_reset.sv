// =============================================================================
// tb_paswo_cal_reset.sv : no unknown output after reset
// =============================================================================
`timescale 1ns / 1fs

module tb_paswo_cal_reset;

    localparam real ClkPeriod = 25.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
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
    int unknown = 0;

    always #(ClkPeriod / 2.0) clk = ~clk;

    paswo_cal dut (.*);

    paswo_osc_model osc (.code(code), .en(osc_en), .div_en(div_en), .div4(div4));

    // -------------------------------------------------------------------------
    // Output checks
    // -------------------------------------------------------------------------
    task automatic check_outputs(input string when);
        logic [24:0] outputs;
        outputs = {code, osc_en, div_en, busy, done, count};
        if ($isunknown(outputs)) begin
            unknown++;
            failed++;
            $display("FAIL %s: unknown output %b", when, outputs);
        end else if (outputs != '0) begin
            failed++;
            $display("FAIL %s: outputs not at reset value %b", when, outputs);
        end else begin
            passed++;
        end
    endtask

    initial begin
        // Power-up reset, checked before any clk edge and after release
        #1 rst_n = 1'b0;
        #1 check_outputs("power-up reset");
        repeat (4) @(negedge clk);
        check_outputs("in reset");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_outputs("after release");

        // Reset in the middle of an event, away from any clk edge
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (40) @(negedge clk);
        #3 rst_n = 1'b0;
        #1 check_outputs("reset during an event");
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check_outputs("after the second release");

        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed != 0);
    end

endmodule
