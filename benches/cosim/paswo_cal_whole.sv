// =============================================================================
// paswo_cal_whole.sv : paswo_cal for d_cosim in the whole-circuit bench
// =============================================================================
`timescale 1ns / 1ps

module paswo_cal_whole (
    input  logic [4:0]  in,
    output logic [24:0] out
);

    // -------------------------------------------------------------------------
    // Bench settings
    // -------------------------------------------------------------------------
    // A 4-cycle window (100 ns) and a target of 2.45 GHz: 2.45e9 x 100e-9 / 8
    // = 30.6 counts, rounded to 31.
    localparam logic [12:0] Target = 13'd31;
    localparam logic [1:0]  Window = 2'b10;

    // -------------------------------------------------------------------------
    // Vectors in d_cosim order
    // -------------------------------------------------------------------------
    // d_cosim puts the first node of a bracket on the most significant bit.
    logic        clk, rst_n, start, osc_on, div4;
    logic [6:0]  code;
    logic        osc_en, div_en, busy, done;
    logic [12:0] count;

    assign {clk, rst_n, start, osc_on, div4} = in;

    // The gate after the two-flip-flop synchroniser lets the bench count the
    // tank's edges over the same div8 edges that the counter saw.
    assign out = {code, osc_en, div_en, busy, done, count, cal.gate_sync};

    paswo_cal cal (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .osc_on  (osc_on),
        .target  (Target),
        .win_sel (Window),
        .div4    (div4),
        .code    (code),
        .osc_en  (osc_en),
        .div_en  (div_en),
        .busy    (busy),
        .done    (done),
        .count   (count)
    );

endmodule
