// =============================================================================
// paswo_cal.sv : event calibration search of the PASWO bank code
// =============================================================================
`timescale 1ns / 1ps

module paswo_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        osc_on,
    input  logic [12:0] target,
    input  logic [1:0]  win_sel,
    input  logic        div4,
    output logic [6:0]  code,
    output logic        osc_en,
    output logic        div_en,
    output logic        busy,
    output logic        done,
    output logic [12:0] count
);

    // -------------------------------------------------------------------------
    // Timing in clk cycles
    // -------------------------------------------------------------------------
    localparam logic [9:0] StartupCycles = 10'd8;
    localparam logic [9:0] SettleCycles  = 10'd2;
    localparam logic [9:0] ReadCycles    = 10'd2;

    typedef enum logic [2:0] {
        Idle,
        Startup,
        Settle,
        Gate,
        Read
    } state_t;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    // The logic leaves reset on the second clk edge after rst_n rises, so a
    // start pulse must still be high at the third edge.
    logic [1:0] reset_pipe;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign reset_n = reset_pipe[1];

    // -------------------------------------------------------------------------
    // Divider and counter, RF/4 and RF/8 domains
    // -------------------------------------------------------------------------
    // The release of reset_n is asynchronous to div4. It is harmless: the
    // divider is free-running, and the counter, its restart marker and the
    // gate synchroniser hold their reset values while the gate stays low for
    // many clk cycles.
    logic        div8;
    logic        gate;
    logic        gate_meta;
    logic        gate_sync;
    logic        gate_last;
    logic [12:0] edges;
    logic [12:0] measured;

    always_ff @(posedge div4 or negedge reset_n) begin
        if (!reset_n) div8 <= 1'b0;
        else          div8 <= ~div8;
    end

    always_ff @(posedge div8 or negedge reset_n) begin
        if (!reset_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            gate_last <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
        end
    end

    // Each div8 edge that samples gate_sync high is one count, and the first
    // one of a window restarts the counter. The total is held until the next
    // window, so the clk domain reads it as a static bus.
    always_ff @(posedge div8 or negedge reset_n) begin
        if (!reset_n)       edges <= '0;
        else if (gate_sync) edges <= gate_last ? edges + 13'd1 : 13'd1;
    end

    // Restart marker, flipped by the edge that restarts the counter
    logic restart_toggle;

    always_ff @(posedge div8 or negedge reset_n) begin
        if (!reset_n)                     restart_toggle <= 1'b0;
        else if (gate_sync && !gate_last) restart_toggle <= ~restart_toggle;
    end

    // -------------------------------------------------------------------------
    // Window length
    // -------------------------------------------------------------------------
    logic [9:0] window;

    always_comb begin
        case (win_sel)
            2'b01:   window = 10'd64;
            2'b10:   window = 10'd4;
            default: window = 10'd640;
        endcase
    end

    // -------------------------------------------------------------------------
    // Nearer-code choice
    // -------------------------------------------------------------------------
    // The last window measured `code`, and the window before measured
    // prev_code, its neighbour. A tie keeps the lower code of the two.
    logic [6:0]  prev_code;
    logic [12:0] prev_count;
    logic [12:0] dist_now;
    logic [12:0] dist_prev;
    logic        take_now;

    assign dist_now  = (measured > target) ? measured - target : target - measured;
    assign dist_prev = (prev_count > target) ? prev_count - target : target - prev_count;

    always_comb begin
        if (code > prev_code)      take_now = dist_now < dist_prev;
        else if (code < prev_code) take_now = dist_now <= dist_prev;
        else                       take_now = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Search sequence
    // -------------------------------------------------------------------------
    state_t     state;
    logic [9:0] timer;
    logic [2:0] bit_index;
    logic       final_step;
    logic [6:0] bit_mask;
    logic [6:0] kept;

    assign bit_mask = 7'd1 << bit_index;
    assign kept     = (measured > target) ? code : code & ~bit_mask;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= Idle;
            timer      <= '0;
            bit_index  <= 3'd6;
            final_step <= 1'b0;
            code       <= '0;
            prev_code  <= '0;
            prev_count <= '0;
            count      <= '0;
            gate       <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                Idle: begin
                    if (start) begin
                        state      <= Startup;
                        timer      <= StartupCycles - 10'd1;
                        bit_index  <= 3'd6;
                        final_step <= 1'b0;
                        code       <= '0;
                        busy       <= 1'b1;
                    end
                end

                Startup: begin
                    if (timer == 0) begin
                        state <= Settle;
                        timer <= SettleCycles - 10'd1;
                        code  <= 7'b1000000;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                Settle: begin
                    if (timer == 0) begin
                        state <= Gate;
                        timer <= window - 10'd1;
                        gate  <= 1'b1;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                Gate: begin
                    if (timer == 0) begin
                        state <= Read;
                        timer <= ReadCycles - 10'd1;
                        gate  <= 1'b0;
                    end else begin
                        timer <= timer - 10'd1;
                    end
                end

                Read: begin
                    if (timer != 0) begin
                        timer <= timer - 10'd1;
                    end else begin
                        count <= measured;

                        if (final_step) begin
                            code  <= take_now ? code : prev_code;
                            state <= Idle;
                            busy  <= 1'b0;
                            done  <= 1'b1;
                        end else if (bit_index != 0) begin
                            code      <= kept | (bit_mask >> 1);
                            bit_index <= bit_index - 3'd1;
                            state     <= Settle;
                            timer     <= SettleCycles - 10'd1;
                        end else begin
                            // Bit 0 decided: measure the neighbour that was
                            // not measured yet. Code 127 has none, so it is
                            // measured again and kept.
                            prev_code  <= code;
                            prev_count <= measured;
                            final_step <= 1'b1;
                            if (measured > target) code <= (code == 7'd127) ? code : code + 7'd1;
                            else                code <= kept;
                            state <= Settle;
                            timer <= SettleCycles - 10'd1;
                        end
                    end
                end

                default: state <= Idle;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Window seen by the div8 domain
    // -------------------------------------------------------------------------
    // The restart marker comes back to clk through two flip-flops, and its
    // value is held in Settle, before the gate opens. A window whose counter
    // never restarted reads as zero counts, so a stopped divider cannot pass
    // off the last window's total as a new one. The marker is taken rather
    // than gate_sync, because a divider that stops after gate_sync rises and
    // before the first count leaves the old total in the counter.
    logic restart_meta;
    logic restart_sync;
    logic restart_before;
    logic seen;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            restart_meta <= 1'b0;
            restart_sync <= 1'b0;
        end else begin
            restart_meta <= restart_toggle;
            restart_sync <= restart_meta;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)             restart_before <= 1'b0;
        else if (state == Settle) restart_before <= restart_sync;
    end

    assign seen     = restart_sync != restart_before;
    assign measured = seen ? edges : '0;

    // -------------------------------------------------------------------------
    // Enables
    // -------------------------------------------------------------------------
    logic starting;
    logic busy_next;

    assign starting  = (state == Idle) && start;
    assign busy_next = starting || (busy && !(state == Read && timer == 0 && final_step));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            osc_en <= 1'b0;
            div_en <= 1'b0;
        end else begin
            osc_en <= osc_on || busy_next;
            div_en <= busy_next;
        end
    end

endmodule
