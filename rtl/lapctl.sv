// DATOR lap controller
`timescale 1ns / 1ps

module lapctl (
    input  logic       refclk,
    input  logic       clk0,
    input  logic       tap11,
    input  logic       tap22,
    input  logic       en,
    input  logic       oe,
    input  logic [6:0] code,
    output logic       hold,
    output logic       pfd_hold,
    output logic [5:0] sel_hi,
    output logic [5:0] sel_lo,
    output logic       pol,
    output logic       arm_open,
    output logic       arm_close,
    output logic       force_low,
    output logic       frame
);

    localparam int unsigned HoldPeriods = 16;

    // Enable sequencer on the reference
    logic [1:0] en_sync;
    logic [3:0] settle_count;
    logic       released;
    logic [1:0] restart_sync;
    logic       restart_request;

    always_ff @(posedge refclk or negedge en) begin
        if (!en) begin
            en_sync      <= 2'b00;
            restart_sync <= 2'b00;
        end else begin
            en_sync      <= {en_sync[0], 1'b1};
            restart_sync <= {restart_sync[0], restart_request};
        end
    end

    // Release 16 reference periods after en rises: two synchroniser edges, then 14 counted ones
    always_ff @(posedge refclk or negedge en) begin
        if (!en) begin
            settle_count <= '0;
            released     <= 1'b0;
        end else if (restart_sync[1]) begin
            settle_count <= '0;
            released     <= 1'b0;
        end else if (en_sync[1] && !released) begin
            settle_count <= settle_count + 4'd1;
            released     <= (settle_count == 4'(HoldPeriods - 3));
        end
    end

    assign hold = !released;

    // PFD release on the falling reference edge before the ring's release, so that its first
    // comparison is the next reference edge against the ring's first tap-0 edge
    logic pfd_released;

    always_ff @(negedge refclk or negedge en) begin
        if (!en) pfd_released <= 1'b0;
        else pfd_released <= !restart_sync[1]
                             && (released || (en_sync[1] && settle_count == 4'(HoldPeriods - 3)));
    end

    assign pfd_hold = !pfd_released;

    // Mode check on clk0: a single edge reads tap 11 high and tap 22 low
    // The request is kept until the hold clears it, because with three edges in the ring two wrong
    // samples in a row can last a single clk0 interval, which the reference may never sample.
    logic [1:0] wrong_count;
    logic       wrong_mode;

    assign wrong_mode = !(tap11 && !tap22);

    always_ff @(posedge clk0 or posedge hold) begin
        if (hold) begin
            wrong_count     <= 2'd0;
            restart_request <= 1'b0;
        end else begin
            wrong_count     <= wrong_mode ? ((wrong_count == 2'd2) ? 2'd2 : wrong_count + 2'd1) : 2'd0;
            restart_request <= restart_request || (wrong_mode && (wrong_count != 2'd0));
        end
    end

    // Period counter, frame strobe and output enable
    logic [1:0] period;
    logic [1:0] period_next;
    logic [1:0] oe_sync;

    assign period_next = period + 2'd1;

    always_ff @(posedge clk0 or posedge hold) begin
        if (hold) begin
            period  <= 2'd3;
            frame   <= 1'b0;
            oe_sync <= 2'b00;
        end else begin
            period  <= period_next;
            frame   <= (period_next == 2'd0);
            oe_sync <= {oe_sync[0], oe};
        end
    end

    // Code capture at t = 25 ns, on clk33
    logic [6:0] code_held;

    always_ff @(negedge clk0 or posedge hold) begin
        if (hold) code_held <= '0;
        else if (period == 2'd2) code_held <= code;
    end

    // Active code, select and polarity from t = 30 ns
    logic       lap;
    logic [6:0] phase;
    logic [5:0] tap;

    always_comb begin
        lap   = (code_held >= 7'd66);
        phase = lap ? code_held - 7'd66 : code_held;
        tap   = 6'(phase >= 7'd33 ? phase - 7'd33 : phase);
    end

    logic       active_lap;
    logic [6:0] active_phase;

    always_ff @(posedge clk0 or posedge hold) begin
        if (hold) begin
            active_lap   <= 1'b0;
            active_phase <= '0;
            pol          <= 1'b0;
            sel_hi       <= 6'b000001;
            sel_lo       <= 6'b000001;
        end else if (period_next == 2'd3) begin
            active_lap   <= lap;
            active_phase <= phase;
            pol          <= code_held[0];
            sel_hi       <= 6'b000001 << (tap / 6'd6);
            sel_lo       <= 6'b000001 << (tap % 6'd6);
        end
    end

    // force_low from t = 30 ns (clk0) to t = 35 ns (clk33)
    logic force_rise;
    logic force_fall;

    always_ff @(posedge clk0 or posedge hold) begin
        if (hold) force_rise <= 1'b1;
        else force_rise <= (period_next == 2'd3);
    end

    always_ff @(negedge clk0 or posedge hold) begin
        if (hold) force_fall <= 1'b0;
        else force_fall <= (period == 2'd3);
    end

    assign force_low = force_rise && !force_fall;

    // Arm windows: clk33 windows for phases 0 to 16 and 50 to 65, clk0 windows between
    logic [1:0] lap_period;
    logic       early_phase;
    logic       late_phase;
    logic       arm_clk0;
    logic       arm_clk33;

    assign lap_period  = {1'b0, active_lap};
    assign early_phase = (active_phase <= 7'd16);
    assign late_phase  = (active_phase >= 7'd50);

    always_ff @(posedge clk0 or posedge hold) begin
        if (hold) arm_clk0 <= 1'b0;
        else arm_clk0 <= !early_phase && !late_phase && (period_next == lap_period);
    end

    always_ff @(negedge clk0 or posedge hold) begin
        if (hold) begin
            arm_clk33     <= 1'b0;
            arm_open      <= 1'b0;
        end else begin
            arm_clk33     <= (early_phase && (period == lap_period - 2'd1))
                          || (late_phase && (period == lap_period));
            arm_open      <= oe_sync[1] && (period == 2'd3);
        end
    end

    assign arm_close = arm_clk0 || arm_clk33;

endmodule
