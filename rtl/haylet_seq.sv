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

    // The OTAs dip when their bias starts and need about 18 us at
    // ss_cold to bring the clamped nodes back to vcm, so the clamp is
    // held at least 24 cycles after bias_ok. READY_MAX leaves
    // SETTLE_MIN within TOTAL_MAX, which holds the wake-up limit.
    localparam logic [7:0] READY_MIN  = 8'd150;
    localparam logic [7:0] READY_MAX  = 8'd226;
    localparam logic [7:0] SETTLE_MIN = 8'd24;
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

    // drop follows a fall of bias_ok without the clock
    logic drop;
    assign drop = hold | ~bias_ok;

    logic [1:0] hold_sync;
    logic [1:0] bias_sync;
    logic [1:0] sel_sync;
    logic       run;
    logic       bias_seen;
    logic       sel_seen;
    logic       lost;

    always_ff @(posedge clk or posedge hold) begin
        if (hold) begin
            hold_sync <= 2'b11;
            bias_sync <= 2'b00;
            sel_sync  <= 2'b00;
        end else begin
            hold_sync <= {hold_sync[0], 1'b0};
            bias_sync <= {bias_sync[0], bias_ok & ~lost};
            sel_sync  <= {sel_sync[0], sel_5k};
        end
    end

    assign run       = ~hold_sync[1];
    assign bias_seen = bias_sync[1];
    assign sel_seen  = sel_sync[1];

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    typedef enum logic [2:0] {
        OFF    = 3'd0,
        WAIT   = 3'd1,
        SETTLE = 3'd2,
        ACTIVE = 3'd3,
        LEAVE  = 3'd4
    } state_t;

    state_t     state;
    logic [7:0] count;
    logic       loss;
    logic       change;
    logic       leave;
    logic       opening;
    logic       phase;
    logic       step;

    // A new mode is taken only while the clamp is closed
    assign change = sel_seen != mode_5k;

    // Every way out of SETTLE and ACTIVE passes LEAVE, one clock with
    // ready low and the clamp as it was, so ready always falls at least
    // a clock cycle before the clamp closes.
    assign leave = !bias_seen || change;

    // The settle count ends with the clamp opening, unless the sequence
    // leaves on that edge or bias_ok has fallen, even by too little for
    // the synchroniser to have passed the fall yet
    assign opening = state == SETTLE && !leave && !lost && step && count >= settle_limit;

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

                // After a loss WAIT first sees bias_ok with the OTAs at
                // their 10 kHz currents, then gives mode_5k a clock to
                // follow sel_5k before the settle count starts.
                WAIT: begin
                    if (bias_seen && !loss) begin
                        state <= SETTLE;
                        count <= 8'd1;
                    end
                end

                SETTLE: begin
                    if (leave) begin
                        state <= LEAVE;
                        count <= 8'd0;
                    end else if (opening) begin
                        state <= ACTIVE;
                        count <= 8'd1;
                    end else if (step) begin
                        count <= count + 8'd1;
                    end
                end

                ACTIVE: begin
                    if (leave) begin
                        state <= LEAVE;
                        count <= 8'd0;
                    end else if (step && !ready && count < ready_limit) begin
                        count <= count + 8'd1;
                    end
                end

                default: begin
                    state <= WAIT;
                    count <= 8'd0;
                end
            endcase
        end
    end

    // ------------------------------------------------------------------
    // Clamp and ready
    // ------------------------------------------------------------------

    // The clamp closes at once on hold alone. Every other cause closes
    // it on the clock after LEAVE is entered.
    always_ff @(posedge clk or posedge hold) begin
        if (hold)
            clamp <= 1'b1;
        else if (opening)
            clamp <= 1'b0;
        else if (state != ACTIVE && state != SETTLE)
            clamp <= 1'b1;
    end

    // A fall of bias_ok drops ready at once, because the supply is
    // leaving. lost is set by the same fall, so ready can't rise again
    // on the clock after a fall shorter than a cycle.
    always_ff @(posedge clk or posedge drop) begin
        if (drop)
            ready <= 1'b0;
        else if (state == ACTIVE && !leave && !lost && step && count >= ready_limit)
            ready <= 1'b1;
        else if (state != ACTIVE || leave)
            ready <= 1'b0;
    end

    // lost keeps a fall of bias_ok for the synchroniser, even one
    // shorter than a clock cycle, until the sequence is back in WAIT
    always_ff @(posedge clk or posedge drop) begin
        if (drop)
            lost <= 1'b1;
        else if (state == WAIT)
            lost <= 1'b0;
    end

    // ------------------------------------------------------------------
    // Mode
    // ------------------------------------------------------------------

    // loss is set as LEAVE closes the clamp on a fall of bias_ok and
    // holds mode_5k low until bias_ok is seen again, so both OTAs run at
    // their 10 kHz currents while the clamp holds the nodes of a falling
    // supply.
    always_ff @(posedge clk or posedge hold) begin
        if (hold)
            loss <= 1'b0;
        else if (state == LEAVE && !bias_seen)
            loss <= 1'b1;
        else if (state == WAIT && bias_seen)
            loss <= 1'b0;
    end

    // mode_5k follows the synchronised pin in OFF and WAIT alone, where
    // the clamp is closed, so it moves the clock after LEAVE.
    always_ff @(posedge clk or posedge hold) begin
        if (hold)
            mode_5k <= 1'b0;
        else if (state == WAIT && loss)
            mode_5k <= 1'b0;
        else if (state == OFF || state == WAIT)
            mode_5k <= sel_seen;
    end

    // phase restarts in WAIT, so a count in the 5 kHz mode takes exactly
    // twice its cycles
    always_ff @(posedge clk or posedge hold) begin
        if (hold)
            phase <= 1'b0;
        else if (state != SETTLE && state != ACTIVE)
            phase <= 1'b0;
        else
            phase <= ~phase;
    end

endmodule
