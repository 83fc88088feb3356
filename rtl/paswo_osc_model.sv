// =============================================================================
// paswo_osc_model.sv : real-number model of the oscillator and dividers
// =============================================================================
`timescale 1ns / 1fs

module paswo_osc_model (
    input  logic [6:0] code,
    input  logic       en,
    input  logic       div_en,
    output logic       div4
);

    localparam real Pi = 3.141592653589793;

    // -------------------------------------------------------------------------
    // Corner parameters
    // -------------------------------------------------------------------------
    // The defaults are the typical corner's, fitted by the model bench on the
    // extracted core. A corner's own set is loaded from the file named by
    // +paswo_model=FILE. Index 1 is the calibration state (DIV_EN high), index
    // 0 the use state.
    real inductance = 2.0e-9;
    real fixed_cap  [0:1];
    real bit_cap_use[0:6];
    real bit_cap_cal[0:6];
    real shift_at_0 [0:1];
    real shift_slope[0:1];

    // -------------------------------------------------------------------------
    // Tank law
    // -------------------------------------------------------------------------
    //   C(code) = C_fixed + sum of the set bits' C_bit        (ac, impedance peak)
    //   d(code) = d_0 + d_slope * code                        (transient, codes 16, 112)
    //   f(code) = (1 - d(code)) / (2 pi sqrt(L C(code)))
    function automatic real bank_cap(input logic [6:0] bank, input logic cal);
        real capacitance;
        capacitance = fixed_cap[cal];
        for (int b = 0; b < 7; b++)
            if (bank[b]) capacitance += cal ? bit_cap_cal[b] : bit_cap_use[b];
        return capacitance;
    endfunction

    function automatic real tank_hz(input logic [6:0] bank, input logic cal);
        return 1.0 / (2.0 * Pi * $sqrt(inductance * bank_cap(bank, cal)));
    endfunction

    function automatic real large_signal_shift(input logic [6:0] bank, input logic cal);
        return shift_at_0[cal] + shift_slope[cal] * bank;
    endfunction

    function automatic real rf_hz(input logic [6:0] bank, input logic cal);
        return tank_hz(bank, cal) * (1.0 - large_signal_shift(bank, cal));
    endfunction

    // -------------------------------------------------------------------------
    // Defaults and parameter file
    // -------------------------------------------------------------------------
    // One "name value" pair a line, bit capacitances as "bit_cap_cal 3 value".
    // Every name must appear exactly once, so a short file stops the run.
    initial begin
        string           path;
        logic [8*24-1:0] name;
        int              file;
        int              index;
        int              slot;
        logic [20:0]     seen;
        real             value;

        fixed_cap[0]   = 1.776939e-12;
        fixed_cap[1]   = 1.776826e-12;
        bit_cap_use    = '{6.79937e-15, 13.43046e-15, 26.93520e-15, 55.01665e-15,
                           110.27790e-15, 215.79659e-15, 434.48552e-15};
        bit_cap_cal    = '{6.79974e-15, 13.43142e-15, 26.93689e-15, 55.02010e-15,
                           110.28492e-15, 215.81007e-15, 434.51252e-15};
        shift_at_0[0]  = 1.193453e-3;
        shift_at_0[1]  = 1.198095e-3;
        shift_slope[0] = -2.467603e-5;
        shift_slope[1] = -2.472698e-5;

        if ($value$plusargs("paswo_model=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "paswo_osc_model: cannot open %s", path);
            seen = '0;
            while ($fscanf(file, "%s", name) == 1) begin
                index = 0;
                if (name == "bit_cap_use" || name == "bit_cap_cal")
                    if ($fscanf(file, "%d", index) != 1 || index < 0 || index > 6)
                        $fatal(1, "paswo_osc_model: bad bit index after %s in %s", name, path);
                if ($fscanf(file, "%f", value) != 1)
                    $fatal(1, "paswo_osc_model: no value for %s in %s", name, path);
                case (name)
                    "inductance":      begin inductance         = value; slot = 0;          end
                    "fixed_cap_use":   begin fixed_cap[0]       = value; slot = 1;          end
                    "fixed_cap_cal":   begin fixed_cap[1]       = value; slot = 2;          end
                    "bit_cap_use":     begin bit_cap_use[index] = value; slot = 3 + index;  end
                    "bit_cap_cal":     begin bit_cap_cal[index] = value; slot = 10 + index; end
                    "shift_at_0_use":  begin shift_at_0[0]      = value; slot = 17;         end
                    "shift_at_0_cal":  begin shift_at_0[1]      = value; slot = 18;         end
                    "shift_slope_use": begin shift_slope[0]     = value; slot = 19;         end
                    "shift_slope_cal": begin shift_slope[1]     = value; slot = 20;         end
                    default: $fatal(1, "paswo_osc_model: unknown parameter %0s in %0s", name, path);
                endcase
                if (seen[slot]) $fatal(1, "paswo_osc_model: %0s given twice in %0s", name, path);
                seen[slot] = 1'b1;
            end
            $fclose(file);
            if (!(&seen)) $fatal(1, "paswo_osc_model: %0s lacks a parameter (found %b)", path, seen);
        end
    end

    // -------------------------------------------------------------------------
    // RF/4 output
    // -------------------------------------------------------------------------
    // DIV4 toggles every two tank periods of the calibration state from the
    // rising edge of EN. Start-up is not modelled, because the logic waits
    // 200 ns before its first window and the tank is at 90% of its amplitude
    // within 60 ns (startup bench, slow corner). The converter holds DIV4 low
    // while DIV_EN is low, and the tank gives no edges while EN is low. A code
    // change takes effect at the next edge, well inside the logic's settle.
    // The half period is worked out again only when the code changes.
    realtime    half_period = 0.0;
    logic [7:0] period_code = 8'h80;

    initial begin
        div4 = 1'b0;
        #0;
        forever begin
            // enables and code are unknown before reset, which counts as off
            if (en !== 1'b1 || div_en !== 1'b1) begin
                div4 = 1'b0;
                @(en or div_en);
            end else begin
                if (period_code !== {1'b0, code}) begin
                    period_code = {1'b0, code};
                    half_period = 2.0e9 / rf_hz(code, 1'b1);
                end
                #(half_period);
                if (en && div_en) div4 = ~div4;
            end
        end
    end

endmodule
