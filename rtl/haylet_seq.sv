// ------------------------------------------------------------------
// haylet_seq.sv  Power-up sequencer of the Haylet filter
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module haylet_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       bias_ok,
    input  logic       sel_5k,
    input  logic [7:0] settle_count,
    input  logic [7:0] ready_count,
    output logic       bias_en,
    output logic       clamp,
    output logic       ready,
    output logic       mode_5k
);

    // ------------------------------------------------------------------
    // Count limits
    // ------------------------------------------------------------------

    // The OTAs dip when their bias starts and need about 16 us at
    // ss_cold to bring the clamped nodes back to vcm, so the clamp is
    // held at least 16 cycles after bias_ok.
    localparam logic [7:0] READY_MIN  = 8'd150;
    localparam logic [7:0] READY_MAX  = 8'd234;
    localparam logic [7:0] SETTLE_MIN = 8'd16;
    localparam logic [7:0] TOTAL_MAX  = 8'd250;

    logic [7:0] ready_limit;
    logic [7:0] settle_max;
    logic [7:0] settle_limit;

    always_comb begin
        if (ready_count < READY_MIN)
            ready_limit = READY_MIN;
        else if (ready_count > READY_MAX)
            ready_limit = READY_MAX;
        else
            ready_limit = ready_count;

        settle_max = TOTAL_MAX - ready_limit;

        if (settle_count < SETTLE_MIN)
            settle_limit = SETTLE_MIN;
        else if (settle_count > settle_max)
            settle_limit = settle_max;
        else
            settle_limit = settle_count;
    end

    // ------------------------------------------------------------------
    // Hold and synchronisers
    // ------------------------------------------------------------------

    // hold is a plain OR of two pins and resets every flip-flop
    // asynchronously, so the filter is clamped with the clock stopped.
    // While run is low every flip-flop outside the synchronisers keeps
    // its reset value, so the release of hold needs no timing.
    logic hold;
    assign hold = pd | ~rst_n;

    logic [1:0] hold_sync;
    logic [1:0] bias_sync;
    logic [1:0] sel_sync;
    logic       run;
    logic       bias_seen;
    logic       sel_seen;

    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            hold_sync <= 2'b11;
            bias_sync <= 2'b00;
            sel_sync  <= 2'b00;
        end else begin
            hold_sync <= {hold_sync[0], 1'b0};
            bias_sync <= {bias_sync[0], bias_ok};
            sel_sync  <= {sel_sync[0], sel_5k};
        end
    end

    assign run       = ~hold_sync[1];
    assign bias_seen = bias_sync[1];
    assign sel_seen  = sel_sync[1];

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    typedef enum logic [1:0] {
        OFF    = 2'd0,
        WAIT   = 2'd1,
        SETTLE = 2'd2,
        ACTIVE = 2'd3
    } state_t;

    state_t     state;
    logic [7:0] count;
    logic       lost;
    logic       change;
    logic       phase;
    logic       step;

    // A new mode is taken only while the clamp is closed
    assign change = sel_seen != mode_5k;

    // In the 5 kHz mode both counts advance every second clock
    assign step = ~mode_5k | phase;

    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            state   <= OFF;
            count   <= 8'd0;
            bias_en <= 1'b0;
        end else begin
            case (state)
                OFF: begin
                    if (run) begin
                        state   <= WAIT;
                        bias_en <= 1'b1;
                    end
                end

                WAIT: begin
                    if (bias_seen) begin
                        state <= SETTLE;
                        count <= 8'd1;
                    end
                end

                SETTLE: begin
                    if (!bias_seen || lost || change) begin
                        state <= WAIT;
                        count <= 8'd0;
                    end else if (step && count >= settle_limit) begin
                        state <= ACTIVE;
                        count <= 8'd1;
                    end else if (step) begin
                        count <= count + 8'd1;
                    end
                end

                ACTIVE: begin
                    // Losing the bias, even for less than the synchroniser
                    // can see, restarts the wait with bias_en left high.
                    if (!bias_seen || clamp || change) begin
                        state <= WAIT;
                        count <= 8'd0;
                    end else if (step && !ready && count < ready_limit) begin
                        count <= count + 8'd1;
                    end
                end
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Clamp and ready
    // ------------------------------------------------------------------

    // A fall of bias_ok clamps the filter and drops ready at once, not
    // two clock cycles later, because the outputs are lost within a few
    // microseconds of a slow avdd loss. Both flip-flops are held at
    // their reset values in every state where bias_ok may rise again, so
    // its release needs no timing.
    logic drop;
    assign drop = hold | ~bias_ok;

    always_ff @(posedge clk or posedge drop) begin
        if (drop) begin
            clamp <= 1'b1;
            ready <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (bias_seen && !lost && !change && step && count >= settle_limit)
                        clamp <= 1'b0;
                end

                ACTIVE: begin
                    if (!bias_seen || clamp || change) begin
                        clamp <= 1'b1;
                        ready <= 1'b0;
                    end else if (step && !ready && count >= ready_limit) begin
                        ready <= 1'b1;
                    end
                end

                default: begin
                    clamp <= 1'b1;
                    ready <= 1'b0;
                end
            endcase
        end
    end

    // A fall of bias_ok between two clock edges never reaches
    // bias_seen, and in SETTLE the clamp is already high, so lost keeps
    // it for the sequence, which then restarts the wait. lost holds its
    // reset value outside WAIT, and in WAIT it has a clock cycle to
    // settle before SETTLE reads it.
    always_ff @(posedge clk or posedge drop) begin
        if (drop)
            lost <= 1'b1;
        else if (state == WAIT)
            lost <= 1'b0;
    end

    // ------------------------------------------------------------------
    // Mode
    // ------------------------------------------------------------------

    // mode_5k follows the synchronised pin in OFF and WAIT alone, where
    // the clamp is closed. A change in SETTLE or ACTIVE first returns the
    // sequence to WAIT, so mode_5k moves one clock after the clamp closes.
    always_ff @(posedge clk or posedge hold) begin
        if (hold)
            mode_5k <= 1'b0;
        else if (state == OFF || state == WAIT)
            mode_5k <= sel_seen;
    end

    // phase restarts in WAIT, so a count in the 5 kHz mode takes exactly
    // twice its cycles
    always_ff @(posedge clk or posedge hold) begin
        if (hold)
            phase <= 1'b0;
        else if (state == OFF || state == WAIT)
            phase <= 1'b0;
        else
            phase <= ~phase;
    end

endmodule
