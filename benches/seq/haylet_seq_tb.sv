// ------------------------------------------------------------------
// haylet_seq_tb.sv  Self-checking bench of the sequencer
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module haylet_seq_tb;

    // ------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------

    // The analog delays sit off the 1 us clock grid, so that no input
    // moves on a clock edge and every sample is unambiguous.
    localparam real PERIOD_NS    = 1000.0;
    localparam real BIAS_NS      = 24370.0;
    localparam real SETTLE_NS    = 135000.0;
    localparam real WAKE_MAX_NS  = 300000.0;
    localparam real GLITCH_NS    = 300.0;
    localparam int  SYNC_EDGES   = 3;
    localparam int  READY_BOUND  = 2000;
    localparam int  MESSAGES_MAX = 40;

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------
    logic       clk          = 1'b0;
    logic       rst_n        = 1'b1;
    logic       pd           = 1'b0;
    logic [7:0] settle_count = 8'd16;
    logic [7:0] ready_count  = 8'd160;
    logic       bias_ok;
    logic       bias_en;
    logic       clamp;
    logic       ready;

    haylet_seq dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .pd           (pd),
        .bias_ok      (bias_ok),
        .settle_count (settle_count),
        .ready_count  (ready_count),
        .bias_en      (bias_en),
        .clamp        (clamp),
        .ready        (ready)
    );

    // Clock, stopped low while clock_on is clear
    bit clock_on = 1'b1;
    always #(PERIOD_NS / 2) clk = clock_on ? ~clk : 1'b0;

    // ------------------------------------------------------------------
    // Analog side
    // ------------------------------------------------------------------

    // Bias current and its flag
    bit   avdd_good = 1'b1;
    bit   dip       = 1'b0;
    logic bias_up;
    real  bias_delay_ns = BIAS_NS;

    // The model starts after time zero, so that the first fall of
    // bias_ok is an event that the sequencer's flip-flops see.
    initial begin : bias_model
        #1;
        forever begin
            bias_up = 1'b0;
            wait (bias_en === 1'b1 && avdd_good);
            fork
                #(bias_delay_ns) bias_up = 1'b1;
                @(negedge bias_en or negedge avdd_good);
            join_any
            disable fork;
            wait (!(bias_en === 1'b1 && avdd_good));
        end
    end

    assign bias_ok = bias_up & ~dip;

    // Filter outputs within 10 mV of final, lost at once on a clamp
    logic settled;
    assign #(SETTLE_NS, 0) settled = (clamp === 1'b0);

    // ------------------------------------------------------------------
    // Expected behaviour
    // ------------------------------------------------------------------

    // Hold is pd or not rst_n and acts without the clock. Otherwise
    // bias_en rises on the third edge after hold is released (two
    // synchroniser flip-flops and the sequence). bias_ok takes the
    // same three edges to start the settle count, so the clamp opens
    // on the edge where bias_ok has been sampled high settle + 3 times
    // in a row, and ready rises ready cycles after that. A fall of
    // bias_ok clamps and drops ready at once.
    logic hold_pin;
    assign hold_pin = pd | ~rst_n;

    int  settle_cycles = 16;
    int  ready_cycles  = 160;
    int  released;
    int  bias_run;
    int  open_run;
    bit  fell;
    bit  glitched;

    bit  reset_seen;
    int  checks;
    int  failures;
    string scenario = "power-up";

    function automatic void expect_level(string signal, logic actual, logic wanted, string when);
        checks++;
        if (actual !== wanted) begin
            failures++;
            if (failures <= MESSAGES_MAX)
                $display("FAIL %0.3f us  %s  %s: %s is %b, expected %b",
                         $realtime / 1000.0, scenario, when, signal, actual, wanted);
        end
    endfunction

    function automatic void expect_true(bit condition, string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= MESSAGES_MAX)
                $display("FAIL %0.3f us  %s  %s", $realtime / 1000.0, scenario, what);
        end
    endfunction

    // A fall of bias_ok that no edge samples (a glitch) leaves the
    // restart some freedom. The clamp must stay shut for settle full
    // cycles after bias_ok returns and open by settle + 3 edges, and
    // ready follows the clamp by exactly ready cycles.
    function automatic void check_outputs(string when);
        if (!reset_seen)
            return;

        expect_level("bias_en", bias_en, !hold_pin && released >= SYNC_EDGES, when);

        if (hold_pin || !bias_ok) begin
            expect_level("clamp", clamp, 1'b1, when);
            expect_level("ready", ready, 1'b0, when);
        end else if (!glitched) begin
            expect_level("clamp", clamp, bias_run < settle_cycles + SYNC_EDGES, when);
            expect_level("ready", ready, bias_run >= settle_cycles + SYNC_EDGES + ready_cycles, when);
        end else begin
            if (bias_run <= settle_cycles)
                expect_level("clamp", clamp, 1'b1, when);
            else if (bias_run >= settle_cycles + SYNC_EDGES)
                expect_level("clamp", clamp, 1'b0, when);
            expect_level("ready", ready, open_run > ready_cycles, when);
        end

        if (ready === 1'b1)
            expect_true(settled === 1'b1, {when, ": ready before the outputs settled"});
    endfunction

    always @(posedge hold_pin) begin
        reset_seen = 1'b1;
        released = 0;
        bias_run = 0;
        open_run = 0;
        glitched = 1'b0;
        #1 check_outputs("hold");
    end

    always @(negedge bias_ok) begin
        bias_run = 0;
        open_run = 0;
        fell     = 1'b1;
        #1 check_outputs("bias_ok fall");
    end

    always @(posedge clk) begin
        if (!hold_pin) begin
            if (released < 1000000)
                released++;
            if (bias_ok) begin
                if (fell)
                    glitched = 1'b1;
                bias_run++;
            end else begin
                glitched = 1'b0;
                bias_run = 0;
            end
        end
        fell = 1'b0;

        #1;
        if (clamp === 1'b0)
            open_run++;
        else
            open_run = 0;
        check_outputs("edge");
    end

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------

    // Quarter of a cycle after an edge, clear of the sampling
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD_NS / 4);
    endtask

    task automatic hold_with_counts(input logic [7:0] settle_value, input logic [7:0] ready_value,
                                    input int settle_wanted, input int ready_wanted);
        edges(1);
        pd = 1'b1;
        edges(2);
        settle_count  = settle_value;
        ready_count   = ready_value;
        settle_cycles = settle_wanted;
        ready_cycles  = ready_wanted;
        edges(2);
    endtask

    realtime release_time;

    task automatic release_hold();
        pd           = 1'b0;
        rst_n        = 1'b1;
        release_time = $realtime;
    endtask

    task automatic wait_ready(input bit timed);
        int count;
        count = 0;
        while (ready !== 1'b1 && count < READY_BOUND) begin
            @(posedge clk);
            #1;
            count++;
        end
        #(PERIOD_NS / 4 - 1);
        expect_true(ready === 1'b1, "ready never rose");
        if (timed)
            expect_true($realtime - release_time <= WAKE_MAX_NS, "wake-up over 300 us");
    endtask

    task automatic wait_bias_ok();
        int count;
        count = 0;
        while (bias_ok !== 1'b1 && count < READY_BOUND) begin
            @(posedge clk);
            #1;
            count++;
        end
        expect_true(bias_ok === 1'b1, "bias_ok never rose");
    endtask

    task automatic wait_clamp_open();
        int count;
        count = 0;
        while (clamp !== 1'b0 && count < READY_BOUND) begin
            @(posedge clk);
            #1;
            count++;
        end
        expect_true(clamp === 1'b0, "clamp never opened");
    endtask

    // Full sequence from a held state
    task automatic wake(input logic [7:0] settle_value, input logic [7:0] ready_value,
                        input int settle_wanted, input int ready_wanted);
        hold_with_counts(settle_value, ready_value, settle_wanted, ready_wanted);
        release_hold();
        wait_ready(1'b1);
        edges(3);
    endtask

    // bias_ok lost through avdd for a time
    task automatic lose_avdd(input real duration_ns);
        avdd_good = 1'b0;
        #(duration_ns);
        avdd_good = 1'b1;
    endtask

    task automatic glitch();
        dip = 1'b1;
        #(GLITCH_NS);
        dip = 1'b0;
    endtask

    task automatic pulse_pd(input real duration_ns);
        pd = 1'b1;
        #(duration_ns);
        pd = 1'b0;
        release_time = $realtime;
    endtask

    // Saturation rule of both counts
    function automatic int clip(input int value, input int low, input int high);
        if (value < low)
            return low;
        if (value > high)
            return high;
        return value;
    endfunction

    // ------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------
    initial begin
        int ready_wanted;

        // Reset with pd low
        scenario = "reset";
        #(PERIOD_NS / 4);
        rst_n = 1'b0;
        edges(5);
        release_hold();
        wait_ready(1'b1);
        edges(10);

        // Hold with the clock stopped
        scenario = "pd with clock stopped";
        clock_on = 1'b0;
        #(3 * PERIOD_NS);
        pd = 1'b1;
        #(5 * PERIOD_NS);
        check_outputs("clock stopped, pd high");
        pd = 1'b0;
        #(5 * PERIOD_NS);
        check_outputs("clock stopped, pd low");
        clock_on = 1'b1;
        release_time = $realtime;
        wait_ready(1'b1);

        scenario = "rst_n with clock stopped";
        edges(4);
        clock_on = 1'b0;
        #(2 * PERIOD_NS);
        rst_n = 1'b0;
        #(7 * PERIOD_NS);
        check_outputs("clock stopped, rst_n low");
        rst_n = 1'b1;
        #(2 * PERIOD_NS);
        clock_on = 1'b1;
        release_time = $realtime;
        wait_ready(1'b1);

        // pd during the settle count
        scenario = "pd during settle count";
        wake(8'd40, 8'd160, 40, 160);
        hold_with_counts(8'd40, 8'd160, 40, 160);
        release_hold();
        wait_bias_ok();
        edges(SYNC_EDGES + 20);
        pulse_pd(2.5 * PERIOD_NS);
        wait_ready(1'b1);

        scenario = "short pd during settle count";
        hold_with_counts(8'd40, 8'd160, 40, 160);
        release_hold();
        wait_bias_ok();
        edges(SYNC_EDGES + 30);
        pulse_pd(0.3 * PERIOD_NS);
        wait_ready(1'b1);

        // pd during the ready count
        scenario = "pd during ready count";
        hold_with_counts(8'd16, 8'd160, 16, 160);
        release_hold();
        wait_clamp_open();
        edges(80);
        pulse_pd(4.5 * PERIOD_NS);
        wait_ready(1'b1);

        scenario = "short pd during ready count";
        hold_with_counts(8'd16, 8'd160, 16, 160);
        release_hold();
        wait_bias_ok();
        edges(10);
        pulse_pd(0.2 * PERIOD_NS);
        wait_clamp_open();
        edges(159);
        pulse_pd(0.4 * PERIOD_NS);
        wait_ready(1'b1);

        // bias_ok lost in each state
        scenario = "bias_ok lost in WAIT";
        hold_with_counts(8'd16, 8'd160, 16, 160);
        release_hold();
        wait_bias_ok();
        edges(1);
        lose_avdd(3.3 * PERIOD_NS);
        wait_ready(1'b0);

        scenario = "bias_ok lost in SETTLE";
        hold_with_counts(8'd30, 8'd160, 30, 160);
        release_hold();
        wait_bias_ok();
        edges(SYNC_EDGES + 10);
        lose_avdd(4.3 * PERIOD_NS);
        wait_ready(1'b0);

        scenario = "bias_ok lost at the end of SETTLE";
        hold_with_counts(8'd30, 8'd160, 30, 160);
        release_hold();
        wait_bias_ok();
        edges(SYNC_EDGES + 28);
        lose_avdd(1.5 * PERIOD_NS);
        wait_ready(1'b0);

        scenario = "bias_ok lost in ACTIVE before ready";
        hold_with_counts(8'd30, 8'd160, 30, 160);
        release_hold();
        wait_clamp_open();
        edges(60);
        lose_avdd(6.1 * PERIOD_NS);
        wait_ready(1'b0);

        scenario = "bias_ok lost in ACTIVE before ready, last cycle";
        hold_with_counts(8'd30, 8'd160, 30, 160);
        release_hold();
        wait_clamp_open();
        edges(159);
        lose_avdd(1.2 * PERIOD_NS);
        wait_ready(1'b0);

        scenario = "bias_ok lost in ACTIVE after ready";
        edges(20);
        lose_avdd(8.8 * PERIOD_NS);
        wait_ready(1'b0);

        scenario = "bias_ok lost twice in ACTIVE after ready";
        edges(20);
        lose_avdd(0.6 * PERIOD_NS);
        edges(1);
        lose_avdd(2.6 * PERIOD_NS);
        wait_ready(1'b0);

        // bias_ok glitches that no clock edge samples
        scenario = "bias_ok glitch in WAIT";
        hold_with_counts(8'd16, 8'd160, 16, 160);
        release_hold();
        wait_bias_ok();
        edges(1);
        glitch();
        wait_ready(1'b0);

        scenario = "bias_ok glitch in SETTLE";
        hold_with_counts(8'd30, 8'd160, 30, 160);
        release_hold();
        wait_bias_ok();
        edges(SYNC_EDGES + 5);
        glitch();
        wait_ready(1'b0);

        scenario = "bias_ok glitch at the end of SETTLE";
        hold_with_counts(8'd30, 8'd160, 30, 160);
        release_hold();
        wait_bias_ok();
        edges(SYNC_EDGES + 28);
        glitch();
        wait_ready(1'b0);

        scenario = "bias_ok glitch in ACTIVE before ready";
        hold_with_counts(8'd30, 8'd160, 30, 160);
        release_hold();
        wait_clamp_open();
        edges(100);
        glitch();
        wait_ready(1'b0);

        scenario = "bias_ok glitch in ACTIVE after ready";
        edges(30);
        glitch();
        wait_ready(1'b0);

        // avdd late and absent
        scenario = "avdd late";
        hold_with_counts(8'd16, 8'd160, 16, 160);
        avdd_good = 1'b0;
        release_hold();
        edges(400);
        avdd_good = 1'b1;
        wait_ready(1'b0);

        scenario = "avdd absent";
        hold_with_counts(8'd16, 8'd160, 16, 160);
        avdd_good = 1'b0;
        release_hold();
        edges(1500);
        expect_true(bias_en === 1'b1 && clamp === 1'b1 && ready === 1'b0,
                    "waiting for bias_ok without avdd");
        avdd_good = 1'b1;
        wait_ready(1'b0);

        // bias_ok early, and at the end of its budget with the longest counts
        scenario = "fast bias";
        bias_delay_ns = 4620.0;
        wake(8'd16, 8'd160, 16, 160);
        scenario = "slowest bias, longest counts";
        bias_delay_ns = 27910.0;
        wake(8'd255, 8'd0, 100, 150);
        bias_delay_ns = BIAS_NS;

        // Counts at their extremes and at each saturation edge
        scenario = "counts 0 and 0";
        wake(8'd0, 8'd0, 16, 150);
        scenario = "counts 255 and 255";
        wake(8'd255, 8'd255, 16, 234);
        scenario = "counts 0 and 255";
        wake(8'd0, 8'd255, 16, 234);
        scenario = "counts 255 and 0";
        wake(8'd255, 8'd0, 100, 150);

        scenario = "ready_count 149";
        wake(8'd16, 8'd149, 16, 150);
        scenario = "ready_count 150";
        wake(8'd16, 8'd150, 16, 150);
        scenario = "ready_count 151";
        wake(8'd16, 8'd151, 16, 151);
        scenario = "ready_count 233";
        wake(8'd16, 8'd233, 16, 233);
        scenario = "ready_count 234";
        wake(8'd16, 8'd234, 16, 234);
        scenario = "ready_count 235";
        wake(8'd16, 8'd235, 16, 234);

        scenario = "settle_count 15";
        wake(8'd15, 8'd160, 16, 160);
        scenario = "settle_count 16";
        wake(8'd16, 8'd160, 16, 160);
        scenario = "settle_count 17";
        wake(8'd17, 8'd160, 17, 160);

        scenario = "settle_count 89, ready limit 160";
        wake(8'd89, 8'd160, 89, 160);
        scenario = "settle_count 90, ready limit 160";
        wake(8'd90, 8'd160, 90, 160);
        scenario = "settle_count 91, ready limit 160";
        wake(8'd91, 8'd160, 90, 160);

        scenario = "settle_count 99, ready limit 150";
        wake(8'd99, 8'd100, 99, 150);
        scenario = "settle_count 100, ready limit 150";
        wake(8'd100, 8'd100, 100, 150);
        scenario = "settle_count 101, ready limit 150";
        wake(8'd101, 8'd100, 100, 150);

        scenario = "settle_count 15, ready limit 234";
        wake(8'd15, 8'd240, 16, 234);
        scenario = "settle_count 16, ready limit 234";
        wake(8'd16, 8'd240, 16, 234);
        scenario = "settle_count 17, ready limit 234";
        wake(8'd17, 8'd240, 16, 234);

        scenario = "settle_count 49, ready limit 200";
        wake(8'd49, 8'd200, 49, 200);
        scenario = "settle_count 50, ready limit 200";
        wake(8'd50, 8'd200, 50, 200);
        scenario = "settle_count 51, ready limit 200";
        wake(8'd51, 8'd200, 50, 200);

        // Every ready_count, settle_count at its top
        scenario = "ready_count sweep";
        for (int value = 0; value < 256; value++) begin
            ready_wanted = clip(value, 150, 234);
            wake(8'd255, value[7:0], 250 - ready_wanted, ready_wanted);
        end

        // Every settle_count at the default ready_count
        scenario = "settle_count sweep";
        for (int value = 0; value < 256; value++)
            wake(value[7:0], 8'd160, clip(value, 16, 90), 160);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
