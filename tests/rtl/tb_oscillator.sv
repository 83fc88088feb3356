// =============================================================================
// tb_oscillator.sv : behavioural tank and dividers for the logic tests
// =============================================================================
`timescale 1ns / 1fs

module tb_oscillator (
    input  logic [6:0] code,
    input  logic       osc_en,
    input  logic       div_en,
    output logic       div4
);

    // -------------------------------------------------------------------------
    // Tank law
    // -------------------------------------------------------------------------
    // Frequency falls with code as in the typical tank (2.735 GHz at code 0,
    // 2.170 GHz at code 127). The scale multiplies every frequency, so a short
    // window can be given the counts per code of the 640-cycle window.
    localparam real Inductance   = 2.0e-9;
    localparam real FixedCap     = 1.693e-12;
    localparam real UnitCap      = 0.997e-12 / 127.0;
    localparam real Pi           = 3.141592653589793;

    real scale = 1.0;

    function automatic real rf_hz(input int unsigned bank);
        return scale / (2.0 * Pi * $sqrt(Inductance * (FixedCap + bank * UnitCap)));
    endfunction

    // -------------------------------------------------------------------------
    // RF/4 output
    // -------------------------------------------------------------------------
    initial begin
        div4 = 1'b0;
        forever begin
            if (osc_en && div_en) begin
                #(2.0e9 / rf_hz(code)) div4 = ~div4;
            end else begin
                div4 = 1'b0;
                @(osc_en or div_en);
            end
        end
    end

endmodule
