// =============================================================================
// tb_model_calibration.sv : calibration error across the band, model
// =============================================================================
`timescale 1ns / 1fs

module tb_model_calibration;

    localparam real ClkPeriod   = 25.0;
    localparam int  Window      = 640;
    localparam real CountHz     = 8.0 / (Window * ClkPeriod * 1.0e-9);
    localparam int  StepMhz     = 1;
    localparam int  ChannelLow  = 2402;
    localparam int  ChannelHigh = 2480;
    localparam int  ChannelStep = 2;
    localparam int  EventLimit  = 20000;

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

    always #(ClkPeriod / 2.0) clk = ~clk;

    paswo_cal dut (.*);

    paswo_osc_model tank (.code(code), .en(osc_en), .div_en(div_en), .div4(div4));

    // -------------------------------------------------------------------------
    // One calibration event
    // -------------------------------------------------------------------------
    real worst_mhz   = -1.0;
    real worst_at    = 0.0;
    int  worst_code  = -1;
    int  targets     = 0;

    task automatic calibrate(input real goal_mhz);
        real error_mhz;
        int  cycles;

        target = 13'($rtoi(goal_mhz * 1.0e6 / CountHz + 0.5));
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (!done && cycles < EventLimit) begin
            @(posedge clk);
            cycles++;
        end
        if (!done) $fatal(1, "no done within %0d clk cycles at %.1f MHz", EventLimit, goal_mhz);
        @(negedge clk);

        error_mhz = (tank.rf_hz(code, 1'b0) / 1.0e6) - goal_mhz;
        if (error_mhz < 0.0) error_mhz = -error_mhz;
        $display("target %.1f MHz count %0d code %0d use %.4f MHz error %.4f MHz",
                 goal_mhz, target, code, tank.rf_hz(code, 1'b0) / 1.0e6, error_mhz);
        targets++;
        if (error_mhz > worst_mhz) begin
            worst_mhz  = error_mhz;
            worst_at   = goal_mhz;
            worst_code = int'(code);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------
    // The band is this corner's use-state range, from f(0) down to f(127),
    // in whole MHz. The ISM channels follow on their 2 MHz grid.
    initial begin
        int top_mhz;
        int bottom_mhz;

        #1;
        $display("model cal 0 %.9e",   tank.rf_hz(7'd0,   1'b1));
        $display("model cal 64 %.9e",  tank.rf_hz(7'd64,  1'b1));
        $display("model cal 127 %.9e", tank.rf_hz(7'd127, 1'b1));
        $display("model use 0 %.9e",   tank.rf_hz(7'd0,   1'b0));
        $display("model use 64 %.9e",  tank.rf_hz(7'd64,  1'b0));
        $display("model use 127 %.9e", tank.rf_hz(7'd127, 1'b0));

        top_mhz    = $rtoi(tank.rf_hz(7'd0, 1'b0) / 1.0e6);
        bottom_mhz = $rtoi(tank.rf_hz(7'd127, 1'b0) / 1.0e6) + 1;

        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);

        for (int goal = top_mhz; goal >= bottom_mhz; goal -= StepMhz) calibrate(goal);
        for (int goal = ChannelLow; goal <= ChannelHigh; goal += ChannelStep) calibrate(goal);

        $display("targets = %0d", targets);
        $display("band_top_mhz = %0d", top_mhz);
        $display("band_bottom_mhz = %0d", bottom_mhz);
        $display("worst_target_mhz = %.1f", worst_at);
        $display("worst_code = %0d", worst_code);
        $display("cal_error_mhz = %.4f", worst_mhz);
        $display("calibration finished");
        $finish;
    end

endmodule
