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
    localparam real PERIOD_NS       = 1000.0;
    localparam real BIAS_NS         = 24370.0;
    localparam real BIAS_5K_NS      = 48740.0;
    localparam real SETTLE_NS       = 135000.0;
    localparam real SETTLE_5K_NS    = 281000.0;
    localparam real WAKE_MAX_NS     = 300000.0;
    localparam real WAKE_MAX_5K_NS  = 600000.0;
    localparam real GLITCH_NS       = 300.0;
    localparam int  READY_BOUND     = 2000;
    localparam int  MESSAGES_MAX    = 40;

    // Edges from an input to the sequence. bias_en rises on the third
    // edge after hold is released. bias_ok starts the settle count on the
    // fourth edge after it rises, because lost clears on the first. The
    // third edge after a change of sel_5k sees it.
    localparam int  HOLD_EDGES      = 3;
    localparam int  BIAS_EDGES      = 4;
    localparam int  SEL_EDGES       = 3;

    // Edges after a fall of bias_ok with the sequence on. The clamp
    // closes on the fourth. mode_5k follows sel_5k again on the first edge
    // that is both the ninth or later after the fall and the fifth or
    // later after bias_ok last rose.
    localparam int  CLOSE_EDGE      = 4;
    localparam int  RETURN_EDGE     = 9;
    localparam int  RISE_EDGES      = 5;

    // ------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------
    logic       clk          = 1'b0;
    logic       rst_n        = 1'b1;
    logic       pd           = 1'b0;
    logic       sel_5k       = 1'b0;
    logic [7:0] settle_count = 8'd16;
    logic [7:0] ready_count  = 8'd160;
    logic       bias_ok;
    logic       bias_en;
    logic       clamp;
    logic       ready;
    logic       mode_5k;

    haylet_seq dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .pd           (pd),
        .bias_ok      (bias_ok),
        .sel_5k       (sel_5k),
        .settle_count (settle_count),
        .ready_count  (ready_count),
        .bias_en      (bias_en),
        .clamp        (clamp),
        .ready        (ready),
        .mode_5k      (mode_5k)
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
    real  bias_delay_ns    = BIAS_NS;
    real  bias_delay_5k_ns = BIAS_5K_NS;

    // The model starts after time zero, so that the first fall of
    // bias_ok is an event that the sequencer's flip-flops see. The
    // half current of the 5 kHz mode starts the bias more slowly.
    initial begin : bias_model
        real delay_ns;
        #1;
        forever begin
            bias_up = 1'b0;
            wait (bias_en === 1'b1 && avdd_good);
            #1 delay_ns = mode_5k === 1'b1 ? bias_delay_5k_ns - 1 : bias_delay_ns - 1;
            fork
                #(delay_ns) bias_up = 1'b1;
                @(negedge bias_en or negedge avdd_good);
            join_any
            disable fork;
            wait (!(bias_en === 1'b1 && avdd_good));
        end
    end

    assign bias_ok = bias_up & ~dip;

    // Filter outputs within 10 mV of final, lost at once on a clamp.
    // The mode never changes with the clamp open, so the delay of the
    // mode in force is taken.
    logic settled;
    logic settled_10k;
    logic settled_5k;
    assign #(SETTLE_NS, 0)    settled_10k = (clamp === 1'b0);
    assign #(SETTLE_5K_NS, 0) settled_5k  = (clamp === 1'b0);
    assign settled = mode_5k === 1'b1 ? settled_5k : settled_10k;

    // ------------------------------------------------------------------
    // Expected sequence
    // ------------------------------------------------------------------

    // Cycle model of the sequencer, stepped on every clock edge from the
    // values ahead of the edge. hold (pd or not rst_n) resets it at once.
    // A fall of bias_ok, however short, drops ready at once and sets
    // lost, which holds the input of the bias synchroniser low until an
    // edge in WAIT finds bias_ok high. Every way out of SETTLE and ACTIVE
    // spends one edge in LEAVE, with ready low and the clamp as it was.
    // A fall of bias_ok still seen in LEAVE holds mode_5k low in WAIT
    // until bias_ok is seen again, which costs one more edge in WAIT. In
    // the 5 kHz mode both counts take twice their cycles.
    typedef enum int {OFF, WAIT, SETTLE, ACTIVE, LEAVE} stage_t;

    logic hold_pin;
    assign hold_pin = pd | ~rst_n;

    int settle_cycles = 24;
    int ready_cycles  = 160;

    stage_t     stage;
    int         released;
    int         stage_edges;
    logic [1:0] sel_samples;
    logic [1:0] bias_samples;
    bit         lost_model;
    bit         loss_model;
    bit         mode_model;
    bit         clamp_model;
    bit         ready_model;
    bit         bias_en_model;

    function automatic void reset_model();
        stage         = OFF;
        released      = 0;
        stage_edges   = 0;
        sel_samples   = 2'b00;
        bias_samples  = 2'b00;
        lost_model    = 1'b1;
        loss_model    = 1'b0;
        mode_model    = 1'b0;
        clamp_model   = 1'b1;
        ready_model   = 1'b0;
        bias_en_model = 1'b0;
    endfunction

    function automatic void step_model();
        bit sel_seen;
        bit bias_seen;
        bit leave;
        int scale;

        sel_seen  = sel_samples[1];
        bias_seen = bias_samples[1];
        leave     = !bias_seen || sel_seen != mode_model;
        scale     = mode_model ? 2 : 1;

        sel_samples  = {sel_samples[0], sel_5k === 1'b1};
        bias_samples = {bias_samples[0], bias_ok === 1'b1 && !lost_model};
        if (released < 1000000)
            released++;

        case (stage)
            OFF: begin
                mode_model = sel_seen;
                if (released >= HOLD_EDGES) begin
                    stage         = WAIT;
                    bias_en_model = 1'b1;
                end
            end

            WAIT: begin
                mode_model = sel_seen && !loss_model;
                lost_model = bias_ok !== 1'b1;
                if (bias_seen && loss_model) begin
                    loss_model = 1'b0;
                end else if (bias_seen) begin
                    stage       = SETTLE;
                    stage_edges = 0;
                end
            end

            // The clamp never opens after a fall of bias_ok, even with
            // the fall not yet through the synchroniser
            SETTLE: begin
                stage_edges++;
                if (leave) begin
                    stage = LEAVE;
                end else if (stage_edges >= settle_cycles * scale && !lost_model) begin
                    stage       = ACTIVE;
                    stage_edges = 0;
                    clamp_model = 1'b0;
                end
            end

            ACTIVE: begin
                stage_edges++;
                if (leave) begin
                    stage       = LEAVE;
                    ready_model = 1'b0;
                end else if (stage_edges >= ready_cycles * scale && !lost_model) begin
                    ready_model = 1'b1;
                end
            end

            LEAVE: begin
                stage       = WAIT;
                clamp_model = 1'b1;
                if (!bias_seen)
                    loss_model = 1'b1;
            end
        endcase
    endfunction

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------
    bit    reset_seen;
    int    checks;
    int    failures;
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

    function automatic void check_outputs(string when);
        if (!reset_seen)
            return;

        expect_level("bias_en", bias_en, bias_en_model, when);
        expect_level("clamp",   clamp,   clamp_model,   when);
        expect_level("ready",   ready,   ready_model,   when);
        expect_level("mode_5k", mode_5k, mode_model,    when);

        if (ready === 1'b1)
            expect_true(settled === 1'b1, {when, ": ready before the outputs settled"});
    endfunction

    // Times of the last events
    realtime edge_time;
    realtime hold_time;
    realtime bias_rise_time;
    realtime bias_fall_time;
    realtime open_time;
    realtime close_time;
    realtime ready_rise_time;
    realtime ready_fall_time;
    realtime mode_time;
    int      rise_edges;

    always @(posedge bias_ok) begin
        bias_rise_time = $realtime;
        rise_edges     = 0;
    end

    always @(negedge clamp) open_time       = $realtime;
    always @(posedge clamp) close_time      = $realtime;
    always @(posedge ready) ready_rise_time = $realtime;
    always @(negedge ready) ready_fall_time = $realtime;

    // Model steps
    always @(posedge hold_pin) begin
        hold_time  = $realtime;
        reset_seen = 1'b1;
        reset_model();
        #1 check_outputs("hold");
    end

    always @(negedge bias_ok) begin
        bias_fall_time = $realtime;
        if (!hold_pin) begin
            ready_model = 1'b0;
            lost_model  = 1'b1;
        end
        #1 check_outputs("bias_ok fall");
    end

    // The clamp level ahead of the sequencer's own update
    logic clamp_before;

    always @(posedge clk) begin
        clamp_before = clamp;
        edge_time    = $realtime;
        if (rise_edges < 1000000)
            rise_edges++;

        if (hold_pin)
            reset_model();
        else
            step_model();

        #1 check_outputs("edge");
    end

    // ------------------------------------------------------------------
    // Order of the outputs
    // ------------------------------------------------------------------

    // The mode moves on a clock edge, one edge or more after the clamp
    // closed, and never with ready high. hold resets it at any time.
    int mode_moves;

    always @(mode_5k) begin
        if (reset_seen && !hold_pin) begin
            mode_moves++;
            mode_time = $realtime;
            expect_true($realtime == edge_time, "mode_5k moved between clock edges");
            expect_true(clamp_before === 1'b1, "mode_5k moved with the clamp open");
            #1;
            expect_level("clamp", clamp, 1'b1, "mode_5k moved");
            expect_level("ready", ready, 1'b0, "mode_5k moved");
        end
    end

    // Apart from hold, the clamp moves on a clock edge and closes with
    // ready low. Where ready was high with the clamp open, it must have
    // fallen at least a cycle before, so never on the same edge.
    always @(clamp) begin
        realtime moved;
        moved = $realtime;
        if (reset_seen && !hold_pin) begin
            expect_true(moved == edge_time, "clamp moved between clock edges");
            if (clamp === 1'b1) begin
                #1;
                expect_level("ready", ready, 1'b0, "clamp closed");
                if (ready_rise_time >= open_time)
                    expect_true(moved - ready_fall_time >= PERIOD_NS,
                                $sformatf("ready fell %0.3f us before the clamp closed",
                                          (moved - ready_fall_time) / 1000.0));
            end
        end
    end

    // A fall of bias_ok with the sequence on, followed until ready. ready
    // falls at once, the clamp keeps its level over three edges and closes
    // on the fourth, and mode_5k is low from the fifth until the edge that
    // starts the settle count afresh, where it follows sel_5k.
    bit following;

    always @(negedge bias_ok) begin
        if (reset_seen && !hold_pin && !following && (stage == SETTLE || stage == ACTIVE)
            && sel_samples == {2{mode_model}} && (sel_5k === 1'b1) == mode_model)
            follow_fall();
    end

    task automatic follow_fall();
        bit         was_open;
        logic       old_mode;
        logic       new_mode;
        logic [1:0] pin;
        bit         restarted;
        realtime    start_time;
        realtime    restart_time;
        int         count;
        int         scale;
        string      when;

        following  = 1'b1;
        start_time = $realtime;
        was_open   = clamp === 1'b0;
        old_mode   = mode_5k;
        pin        = {sel_5k, sel_5k};
        restarted  = 1'b0;

        #1 expect_level("ready", ready, 1'b0, "at the fall of bias_ok");

        // Close, hold the mode low, restart
        for (count = 1; count <= READY_BOUND && !restarted; count++) begin
            @(posedge clk);
            new_mode = pin[1];
            pin      = {pin[0], sel_5k};
            #1;
            if (hold_pin || hold_time > start_time) begin
                following = 1'b0;
                return;
            end

            when = $sformatf("edge %0d after the fall of bias_ok", count);
            expect_level("ready", ready, 1'b0, when);
            if (count < CLOSE_EDGE) begin
                expect_level("clamp", clamp, !was_open, when);
                expect_level("mode_5k", mode_5k, old_mode, when);
            end else if (count == CLOSE_EDGE) begin
                expect_level("clamp", clamp, 1'b1, when);
                expect_level("mode_5k", mode_5k, old_mode, when);
                if (was_open)
                    expect_true(close_time == edge_time, {when, ": clamp not closed on that edge"});
            end else if (count >= RETURN_EDGE && bias_ok === 1'b1 && rise_edges >= RISE_EDGES) begin
                expect_level("clamp", clamp, 1'b1, when);
                expect_level("mode_5k", mode_5k, new_mode, {when, ", bias_ok seen again"});
                restarted    = 1'b1;
                restart_time = edge_time;
            end else begin
                expect_level("clamp", clamp, 1'b1, when);
                expect_level("mode_5k", mode_5k, 1'b0, {when, ", bias_ok not yet seen again"});
            end
        end
        expect_true(restarted, "no restart after the fall of bias_ok");

        // Both counts afresh in the mode taken
        scale = new_mode ? 2 : 1;
        count = 0;
        while (restarted && ready !== 1'b1 && count < READY_BOUND) begin
            @(posedge clk);
            #1;
            count++;
            if (hold_pin || hold_time > start_time || bias_fall_time > restart_time
                || sel_5k !== new_mode) begin
                following = 1'b0;
                return;
            end
        end
        if (restarted) begin
            expect_true(open_time - restart_time == scale * settle_cycles * PERIOD_NS,
                        $sformatf("clamp opened %0.0f edges after the restart, expected %0d",
                                  (open_time - restart_time) / PERIOD_NS, scale * settle_cycles));
            expect_true(ready_rise_time - open_time == scale * ready_cycles * PERIOD_NS,
                        $sformatf("ready rose %0.0f edges after the clamp opened, expected %0d",
                                  (ready_rise_time - open_time) / PERIOD_NS, scale * ready_cycles));
        end
        following = 1'b0;
    endtask

    // ------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------

    // Quarter of a cycle after an edge, clear of the sampling
    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(PERIOD_NS / 4);
    endtask

    // Mode of the next wake, applied to sel_5k while held
    bit five_k = 1'b0;

    function automatic int cycles(input int count);
        return five_k ? 2 * count : count;
    endfunction

    task automatic hold_with_counts(input logic [7:0] settle_value, input logic [7:0] ready_value,
                                    input int settle_wanted, input int ready_wanted);
        edges(1);
        pd = 1'b1;
        edges(2);
        sel_5k        = five_k;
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
        if (timed && mode_5k === 1'b1)
            expect_true($realtime - release_time <= WAKE_MAX_5K_NS, "wake-up over 600 us");
        else if (timed)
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

    // Settle count restarted on an edge, checked to ready
    realtime restart_time;
    bit      restart_known;

    task automatic expect_restart(input logic mode);
        int scale;

        if (!restart_known)
            return;
        scale = mode === 1'b1 ? 2 : 1;
        wait_clamp_open();
        expect_true(open_time - restart_time == scale * settle_cycles * PERIOD_NS,
                    $sformatf("clamp opened %0.0f edges after the settle count restarted, expected %0d",
                              (open_time - restart_time) / PERIOD_NS, scale * settle_cycles));
        wait_ready(1'b0);
        expect_true(ready_rise_time - open_time == scale * ready_cycles * PERIOD_NS,
                    $sformatf("ready rose %0.0f edges after the clamp opened, expected %0d",
                              (ready_rise_time - open_time) / PERIOD_NS, scale * ready_cycles));
    endtask

    // Lasting change of sel_5k a quarter cycle after an edge, seen on the
    // third edge. In SETTLE and ACTIVE ready falls on that edge, the clamp
    // closes on the next, and mode_5k moves on the one after, where the
    // settle count restarts. In OFF and WAIT the mode moves on the third.
    task automatic change_mode(input logic value);
        logic old_mode;
        bit   was_open;
        bit   was_ready;
        bit   was_on;

        old_mode      = mode_5k;
        restart_known = 1'b0;
        sel_5k        = value;
        release_time  = $realtime;

        edges(SEL_EDGES - 1);
        expect_level("mode_5k", mode_5k, old_mode, "change not yet seen");
        was_open  = clamp === 1'b0;
        was_ready = ready === 1'b1;
        was_on    = stage == SETTLE || stage == ACTIVE;

        // Sequence waiting
        edges(1);
        if (!was_on) begin
            expect_level("mode_5k", mode_5k, value, "edge that saw the change");
            if (value !== old_mode)
                expect_true(mode_time == edge_time, "mode_5k not moved on the edge that saw the change");
            restart_known = stage == SETTLE;
            restart_time  = edge_time;
            return;
        end

        // Sequence on
        expect_level("ready", ready, 1'b0, "edge that saw the change");
        if (was_ready)
            expect_true(ready_fall_time == edge_time, "ready not dropped on the edge that saw the change");
        expect_level("clamp", clamp, !was_open, "edge that saw the change");
        expect_level("mode_5k", mode_5k, old_mode, "edge that saw the change");

        edges(1);
        expect_level("clamp", clamp, 1'b1, "edge after the change was seen");
        if (was_open)
            expect_true(close_time == edge_time, "clamp not closed on the edge after the change was seen");
        expect_level("mode_5k", mode_5k, old_mode, "edge after the change was seen");

        edges(1);
        expect_level("mode_5k", mode_5k, value, "second edge after the change was seen");
        if (value !== old_mode)
            expect_true(mode_time == edge_time,
                        "mode_5k not moved on the second edge after the change was seen");
        restart_known = 1'b1;
        restart_time  = edge_time;
    endtask

    // A change that the sequence must follow back to ready in the new mode
    task automatic change_and_recover(input logic value);
        change_mode(value);
        expect_restart(value);
        wait_ready(1'b1);
        expect_level("mode_5k", mode_5k, value, "ready");
    endtask

    // Wake with a settle count of 30 and stop once bias_ok is seen
    task automatic enter_settle();
        hold_with_counts(8'd30, 8'd160, 30, 160);
        release_hold();
        wait_bias_ok();
    endtask

    // Pulse of sel_5k between two edges, which no edge samples
    task automatic short_change();
        int      moves;
        bit      was_open;
        bit      was_ready;
        realtime closed;

        moves     = mode_moves;
        was_open  = clamp === 1'b0;
        was_ready = ready === 1'b1;
        closed    = close_time;
        sel_5k    = ~sel_5k;
        #(GLITCH_NS);
        sel_5k    = ~sel_5k;
        edges(SEL_EDGES + 3);
        expect_true(mode_moves == moves, "mode_5k moved on an unsampled pulse");
        if (was_open)
            expect_true(close_time == closed, "clamp closed on an unsampled pulse of sel_5k");
        if (was_ready)
            expect_level("ready", ready, 1'b1, "unsampled pulse of sel_5k");
    endtask

    // Pulse of sel_5k over one edge, seen for one cycle. With the sequence
    // on it costs a new settling in the same mode, in the order of a
    // lasting change, with mode_5k unmoved.
    task automatic sampled_change();
        int   moves;
        logic old_mode;
        bit   was_open;
        bit   was_ready;
        bit   was_on;

        #(PERIOD_NS / 2);
        moves         = mode_moves;
        old_mode      = mode_5k;
        restart_known = 1'b0;
        sel_5k        = ~sel_5k;
        #(0.6 * PERIOD_NS);
        sel_5k        = ~sel_5k;
        release_time  = $realtime;

        edges(SEL_EDGES - 2);
        was_open  = clamp === 1'b0;
        was_ready = ready === 1'b1;
        was_on    = stage == SETTLE || stage == ACTIVE;

        edges(1);
        if (!was_on) begin
            edges(2);
            return;
        end

        expect_level("ready", ready, 1'b0, "edge that saw the pulse of sel_5k");
        if (was_ready)
            expect_true(ready_fall_time == edge_time, "ready not dropped on the edge that saw the pulse");
        expect_level("clamp", clamp, !was_open, "edge that saw the pulse of sel_5k");

        edges(1);
        expect_level("clamp", clamp, 1'b1, "edge after the pulse of sel_5k was seen");
        if (was_open)
            expect_true(close_time == edge_time, "clamp not closed on the edge after the pulse was seen");

        edges(1);
        expect_true(mode_moves == moves, "mode_5k moved on a pulse seen with the sequence on");
        restart_known = 1'b1;
        restart_time  = edge_time;
        expect_restart(old_mode);
    endtask

    // Edges from bias_ok to the clamp opening, less the synchroniser,
    // and from the clamp opening to ready
    int settle_measured;
    int ready_measured;

    task automatic timed_wake(input logic [7:0] settle_value, input logic [7:0] ready_value,
                              input int settle_wanted, input int ready_wanted);
        wake(settle_value, ready_value, settle_wanted, ready_wanted);
        settle_measured = $rtoi((open_time - bias_rise_time) / PERIOD_NS) + 1 - BIAS_EDGES;
        ready_measured  = $rtoi((ready_rise_time - open_time) / PERIOD_NS + 0.5);
        expect_true(settle_measured == cycles(settle_wanted),
                    $sformatf("settle count took %0d edges, expected %0d",
                              settle_measured, cycles(settle_wanted)));
        expect_true(ready_measured == cycles(ready_wanted),
                    $sformatf("ready count took %0d edges, expected %0d",
                              ready_measured, cycles(ready_wanted)));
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
        int    ready_wanted;
        int    settle_10k;
        int    ready_10k;
        string prefix;
        string direction;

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

        // ------------------------------------------------------------------
        // Holds and losses of bias_ok, in both modes
        // ------------------------------------------------------------------
        for (int mode = 0; mode < 2; mode++) begin
            five_k = mode;
            prefix = five_k ? "5 kHz, " : "";

            // pd during the settle count
            scenario = {prefix, "pd during settle count"};
            wake(8'd40, 8'd160, 40, 160);
            hold_with_counts(8'd40, 8'd160, 40, 160);
            release_hold();
            wait_bias_ok();
            edges(BIAS_EDGES + cycles(20));
            pulse_pd(2.5 * PERIOD_NS);
            wait_ready(1'b1);

            scenario = {prefix, "short pd during settle count"};
            hold_with_counts(8'd40, 8'd160, 40, 160);
            release_hold();
            wait_bias_ok();
            edges(BIAS_EDGES + cycles(30));
            pulse_pd(0.3 * PERIOD_NS);
            wait_ready(1'b1);

            // pd during the ready count
            scenario = {prefix, "pd during ready count"};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            wait_clamp_open();
            edges(cycles(80));
            pulse_pd(4.5 * PERIOD_NS);
            wait_ready(1'b1);

            scenario = {prefix, "short pd during ready count"};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            wait_bias_ok();
            edges(10);
            pulse_pd(0.2 * PERIOD_NS);
            wait_clamp_open();
            edges(cycles(160) - 1);
            pulse_pd(0.4 * PERIOD_NS);
            wait_ready(1'b1);

            // bias_ok lost in each state
            scenario = {prefix, "bias_ok lost in WAIT"};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            wait_bias_ok();
            edges(1);
            lose_avdd(3.3 * PERIOD_NS);
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok lost in SETTLE"};
            enter_settle();
            edges(BIAS_EDGES + cycles(10));
            lose_avdd(4.3 * PERIOD_NS);
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok lost two edges before the clamp opens"};
            enter_settle();
            edges(BIAS_EDGES + cycles(30) - 3);
            lose_avdd(1.5 * PERIOD_NS);
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok lost an edge before the clamp opens"};
            enter_settle();
            edges(BIAS_EDGES + cycles(30) - 2);
            lose_avdd(1.5 * PERIOD_NS);
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok lost as the clamp opens"};
            enter_settle();
            edges(BIAS_EDGES + cycles(30) - 1);
            lose_avdd(2.5 * PERIOD_NS);
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok lost in ACTIVE before ready"};
            hold_with_counts(8'd30, 8'd160, 30, 160);
            release_hold();
            wait_clamp_open();
            edges(cycles(60));
            lose_avdd(6.1 * PERIOD_NS);
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok lost in ACTIVE before ready, last cycle"};
            hold_with_counts(8'd30, 8'd160, 30, 160);
            release_hold();
            wait_clamp_open();
            edges(cycles(160) - 1);
            lose_avdd(1.2 * PERIOD_NS);
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok lost in ACTIVE after ready"};
            edges(20);
            lose_avdd(8.8 * PERIOD_NS);
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok lost twice in ACTIVE after ready"};
            edges(20);
            lose_avdd(0.6 * PERIOD_NS);
            edges(1);
            lose_avdd(2.6 * PERIOD_NS);
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok lost for 40 cycles in ACTIVE after ready"};
            edges(20);
            lose_avdd(40.3 * PERIOD_NS);
            wait_ready(1'b0);

            // hold clears the loss, so the wake that follows is a fresh one
            scenario = {prefix, "pd during a loss"};
            edges(20);
            avdd_good = 1'b0;
            edges(12);
            pulse_pd(2.5 * PERIOD_NS);
            edges(HOLD_EDGES + 5);
            expect_true(bias_ok === 1'b0, "bias_ok low after pd during a loss");
            expect_level("mode_5k", mode_5k, five_k, "pd during a loss");
            avdd_good = 1'b1;
            wait_ready(1'b0);

            scenario = {prefix, "rst_n during a loss, clock stopped"};
            edges(20);
            avdd_good = 1'b0;
            edges(12);
            clock_on = 1'b0;
            #(2 * PERIOD_NS);
            rst_n = 1'b0;
            #(2 * PERIOD_NS);
            rst_n = 1'b1;
            #(2 * PERIOD_NS);
            clock_on = 1'b1;
            edges(HOLD_EDGES + 5);
            expect_level("mode_5k", mode_5k, five_k, "rst_n during a loss");
            avdd_good = 1'b1;
            release_time = $realtime;
            wait_ready(1'b1);

            // bias_ok glitches that no clock edge samples
            scenario = {prefix, "bias_ok glitch in WAIT"};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            wait_bias_ok();
            edges(1);
            glitch();
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok glitch in SETTLE"};
            enter_settle();
            edges(BIAS_EDGES + cycles(5));
            glitch();
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok glitch two edges before the clamp opens"};
            enter_settle();
            edges(BIAS_EDGES + cycles(30) - 3);
            glitch();
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok glitch an edge before the clamp opens"};
            enter_settle();
            edges(BIAS_EDGES + cycles(30) - 2);
            glitch();
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok glitch as the clamp opens"};
            enter_settle();
            edges(BIAS_EDGES + cycles(30) - 1);
            glitch();
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok glitch in ACTIVE before ready"};
            hold_with_counts(8'd30, 8'd160, 30, 160);
            release_hold();
            wait_clamp_open();
            edges(cycles(100));
            glitch();
            wait_ready(1'b0);

            scenario = {prefix, "bias_ok glitch in ACTIVE after ready"};
            edges(30);
            glitch();
            wait_ready(1'b0);

            // avdd late and absent
            scenario = {prefix, "avdd late"};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            avdd_good = 1'b0;
            release_hold();
            edges(400);
            avdd_good = 1'b1;
            wait_ready(1'b0);

            scenario = {prefix, "avdd absent"};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            avdd_good = 1'b0;
            release_hold();
            edges(1500);
            expect_true(bias_en === 1'b1 && clamp === 1'b1 && ready === 1'b0,
                        "waiting for bias_ok without avdd");
            avdd_good = 1'b1;
            wait_ready(1'b0);
        end

        // ------------------------------------------------------------------
        // Count limits, in both modes
        // ------------------------------------------------------------------
        for (int mode = 0; mode < 2; mode++) begin
            five_k = mode;
            prefix = five_k ? "5 kHz, " : "";

            // bias_ok early, and at the end of its budget with the longest counts
            scenario = {prefix, "fast bias"};
            bias_delay_ns    = 4620.0;
            bias_delay_5k_ns = 9240.0;
            wake(8'd16, 8'd160, 24, 160);
            scenario = {prefix, "slowest bias, longest counts"};
            bias_delay_ns    = 27910.0;
            bias_delay_5k_ns = 49910.0;
            wake(8'd255, 8'd0, 100, 150);
            bias_delay_ns    = BIAS_NS;
            bias_delay_5k_ns = BIAS_5K_NS;

            // Counts at their extremes and at each saturation edge
            scenario = {prefix, "counts 0 and 0"};
            wake(8'd0, 8'd0, 24, 150);
            scenario = {prefix, "counts 255 and 255"};
            wake(8'd255, 8'd255, 24, 226);
            scenario = {prefix, "counts 0 and 255"};
            wake(8'd0, 8'd255, 24, 226);
            scenario = {prefix, "counts 255 and 0"};
            wake(8'd255, 8'd0, 100, 150);

            scenario = {prefix, "ready_count 149"};
            wake(8'd16, 8'd149, 24, 150);
            scenario = {prefix, "ready_count 150"};
            wake(8'd16, 8'd150, 24, 150);
            scenario = {prefix, "ready_count 151"};
            wake(8'd16, 8'd151, 24, 151);
            scenario = {prefix, "ready_count 225"};
            wake(8'd16, 8'd225, 24, 225);
            scenario = {prefix, "ready_count 226"};
            wake(8'd16, 8'd226, 24, 226);
            scenario = {prefix, "ready_count 227"};
            wake(8'd16, 8'd227, 24, 226);

            scenario = {prefix, "settle_count 23"};
            wake(8'd23, 8'd160, 24, 160);
            scenario = {prefix, "settle_count 24"};
            wake(8'd24, 8'd160, 24, 160);
            scenario = {prefix, "settle_count 25"};
            wake(8'd25, 8'd160, 25, 160);

            scenario = {prefix, "settle_count 89, ready limit 160"};
            wake(8'd89, 8'd160, 89, 160);
            scenario = {prefix, "settle_count 90, ready limit 160"};
            wake(8'd90, 8'd160, 90, 160);
            scenario = {prefix, "settle_count 91, ready limit 160"};
            wake(8'd91, 8'd160, 90, 160);

            scenario = {prefix, "settle_count 99, ready limit 150"};
            wake(8'd99, 8'd100, 99, 150);
            scenario = {prefix, "settle_count 100, ready limit 150"};
            wake(8'd100, 8'd100, 100, 150);
            scenario = {prefix, "settle_count 101, ready limit 150"};
            wake(8'd101, 8'd100, 100, 150);

            scenario = {prefix, "settle_count 23, ready limit 226"};
            wake(8'd23, 8'd240, 24, 226);
            scenario = {prefix, "settle_count 24, ready limit 226"};
            wake(8'd24, 8'd240, 24, 226);
            scenario = {prefix, "settle_count 25, ready limit 226"};
            wake(8'd25, 8'd240, 24, 226);

            scenario = {prefix, "settle_count 49, ready limit 200"};
            wake(8'd49, 8'd200, 49, 200);
            scenario = {prefix, "settle_count 50, ready limit 200"};
            wake(8'd50, 8'd200, 50, 200);
            scenario = {prefix, "settle_count 51, ready limit 200"};
            wake(8'd51, 8'd200, 50, 200);
        end

        // Every ready_count, settle_count at its top
        five_k = 1'b0;
        scenario = "ready_count sweep";
        for (int value = 0; value < 256; value++) begin
            ready_wanted = clip(value, 150, 226);
            wake(8'd255, value[7:0], 250 - ready_wanted, ready_wanted);
        end

        // Every settle_count at the default ready_count
        scenario = "settle_count sweep";
        for (int value = 0; value < 256; value++)
            wake(value[7:0], 8'd160, clip(value, 24, 90), 160);

        // ------------------------------------------------------------------
        // Count times of the 5 kHz mode against the 10 kHz mode
        // ------------------------------------------------------------------
        for (int pair = 0; pair < 3; pair++) begin
            logic [7:0] settle_value;
            logic [7:0] ready_value;
            int         settle_wanted;

            settle_value  = pair == 0 ? 8'd16  : pair == 1 ? 8'd0 : 8'd255;
            ready_value   = pair == 0 ? 8'd160 : pair == 1 ? 8'd0 : 8'd255;
            settle_wanted = 24;
            ready_wanted  = pair == 0 ? 160 : pair == 1 ? 150 : 226;

            scenario = $sformatf("count times, counts %0d and %0d", settle_value, ready_value);
            five_k = 1'b0;
            timed_wake(settle_value, ready_value, settle_wanted, ready_wanted);
            settle_10k = settle_measured;
            ready_10k  = ready_measured;

            scenario = $sformatf("5 kHz, count times, counts %0d and %0d", settle_value, ready_value);
            five_k = 1'b1;
            timed_wake(settle_value, ready_value, settle_wanted, ready_wanted);
            expect_true(settle_measured == 2 * settle_10k,
                        $sformatf("settle count took %0d edges against %0d in the 10 kHz mode",
                                  settle_measured, settle_10k));
            expect_true(ready_measured == 2 * ready_10k,
                        $sformatf("ready count took %0d edges against %0d in the 10 kHz mode",
                                  ready_measured, ready_10k));
        end

        // ------------------------------------------------------------------
        // Changes of sel_5k, both directions
        // ------------------------------------------------------------------
        for (int value = 0; value < 2; value++) begin
            direction = value ? ", into 5 kHz" : ", into 10 kHz";

            // OFF, the clock running and stopped
            scenario = {"change in OFF", direction};
            five_k = !value;
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            edges(1);
            sel_5k = value;
            wait_ready(1'b1);
            expect_level("mode_5k", mode_5k, value, "ready");

            scenario = {"change in OFF with the clock stopped", direction};
            five_k = !value;
            hold_with_counts(8'd16, 8'd160, 24, 160);
            clock_on = 1'b0;
            #(3 * PERIOD_NS);
            release_hold();
            #(2 * PERIOD_NS);
            sel_5k = value;
            #(2 * PERIOD_NS);
            check_outputs("clock stopped, sel_5k changed");
            clock_on = 1'b1;
            release_time = $realtime;
            wait_ready(1'b1);
            expect_level("mode_5k", mode_5k, value, "ready");

            // WAIT, with avdd late
            scenario = {"change in WAIT", direction};
            five_k = !value;
            hold_with_counts(8'd16, 8'd160, 24, 160);
            avdd_good = 1'b0;
            release_hold();
            edges(20);
            change_mode(value);
            edges(10);
            avdd_good = 1'b1;
            wait_ready(1'b0);
            expect_level("mode_5k", mode_5k, value, "ready");

            // Seen on the edge that starts the settle count
            scenario = {"change in WAIT as bias_ok rises", direction};
            five_k = !value;
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            @(posedge bias_ok);
            change_and_recover(value);

            scenario = {"change seen on the edge that starts the settle count", direction};
            five_k = !value;
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            @(posedge bias_ok);
            edges(1);
            change_and_recover(value);

            // SETTLE, early and at its last edges
            five_k = !value;
            scenario = {"change in SETTLE", direction};
            enter_settle();
            edges(BIAS_EDGES + cycles(10));
            change_and_recover(value);

            five_k = !value;
            scenario = {"change seen on the last edge of SETTLE", direction};
            enter_settle();
            edges(cycles(30) - 1);
            change_and_recover(value);

            five_k = !value;
            scenario = {"change seen on the first edge of ACTIVE", direction};
            enter_settle();
            edges(cycles(30));
            change_and_recover(value);

            // ACTIVE, before ready, on the edge of ready and after it
            five_k = !value;
            scenario = {"change in ACTIVE before ready", direction};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            wait_clamp_open();
            edges(cycles(80));
            change_and_recover(value);

            five_k = !value;
            scenario = {"change seen on the edge that raises ready", direction};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            wait_clamp_open();
            edges(cycles(160) - SEL_EDGES);
            change_and_recover(value);

            five_k = !value;
            scenario = {"change in ACTIVE after ready", direction};
            wake(8'd16, 8'd160, 24, 160);
            edges(20);
            change_and_recover(value);

            scenario = {"change in ACTIVE after ready, saturated counts", direction};
            five_k = !value;
            wake(8'd255, 8'd255, 24, 226);
            edges(20);
            change_and_recover(value);

            // Back again before the mode moved
            scenario = {"change and back on the edge that saw it", direction};
            five_k = !value;
            wake(8'd16, 8'd160, 24, 160);
            edges(20);
            sel_5k = value;
            edges(SEL_EDGES);
            sel_5k = !value;
            wait_ready(1'b0);
            expect_level("mode_5k", mode_5k, !value, "ready");

            // Pulses shorter than a cycle
            five_k = !value;
            scenario = {"unsampled pulse of sel_5k in ACTIVE", direction};
            wake(8'd16, 8'd160, 24, 160);
            edges(20);
            short_change();

            scenario = {"unsampled pulse of sel_5k in SETTLE", direction};
            enter_settle();
            edges(BIAS_EDGES + cycles(5));
            short_change();
            wait_ready(1'b1);

            scenario = {"unsampled pulse of sel_5k in ACTIVE before ready", direction};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            wait_clamp_open();
            edges(cycles(40));
            short_change();
            wait_ready(1'b1);

            scenario = {"sampled pulse of sel_5k in ACTIVE before ready", direction};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            release_hold();
            wait_clamp_open();
            edges(cycles(40));
            sampled_change();
            wait_ready(1'b1);
            expect_level("mode_5k", mode_5k, !value, "ready");

            scenario = {"sampled pulse of sel_5k in ACTIVE", direction};
            edges(20);
            sampled_change();
            wait_ready(1'b1);
            expect_level("mode_5k", mode_5k, !value, "ready");

            scenario = {"sampled pulse of sel_5k in SETTLE", direction};
            enter_settle();
            edges(BIAS_EDGES + cycles(5));
            sampled_change();
            wait_ready(1'b1);
            expect_level("mode_5k", mode_5k, !value, "ready");

            scenario = {"sampled pulse of sel_5k in WAIT", direction};
            hold_with_counts(8'd16, 8'd160, 24, 160);
            avdd_good = 1'b0;
            release_hold();
            edges(20);
            sampled_change();
            edges(5);
            avdd_good = 1'b1;
            wait_ready(1'b0);
            expect_level("mode_5k", mode_5k, !value, "ready");

            // Changes while held
            scenario = {"change during pd", direction};
            five_k = !value;
            wake(8'd16, 8'd160, 24, 160);
            pd = 1'b1;
            edges(3);
            sel_5k = value;
            edges(2);
            sel_5k = !value;
            #(GLITCH_NS);
            sel_5k = value;
            edges(4);
            release_hold();
            wait_ready(1'b1);
            expect_level("mode_5k", mode_5k, value, "ready");

            scenario = {"change during rst_n", direction};
            five_k = !value;
            wake(8'd16, 8'd160, 24, 160);
            rst_n = 1'b0;
            edges(3);
            sel_5k = value;
            edges(4);
            release_hold();
            wait_ready(1'b1);
            expect_level("mode_5k", mode_5k, value, "ready");

            scenario = {"change during pd with the clock stopped", direction};
            five_k = !value;
            wake(8'd16, 8'd160, 24, 160);
            clock_on = 1'b0;
            #(2 * PERIOD_NS);
            pd = 1'b1;
            #(3 * PERIOD_NS);
            sel_5k = value;
            #(3 * PERIOD_NS);
            check_outputs("clock stopped, pd high");
            pd = 1'b0;
            #(2 * PERIOD_NS);
            clock_on = 1'b1;
            release_time = $realtime;
            wait_ready(1'b1);
            expect_level("mode_5k", mode_5k, value, "ready");

            scenario = {"change in flight at pd", direction};
            five_k = !value;
            wake(8'd16, 8'd160, 24, 160);
            sel_5k = value;
            edges(1);
            pulse_pd(2.5 * PERIOD_NS);
            wait_ready(1'b1);
            expect_level("mode_5k", mode_5k, value, "ready");

            // bias_ok lost while the new mode settles
            scenario = {"bias_ok lost after a change", direction};
            five_k = !value;
            wake(8'd16, 8'd160, 24, 160);
            edges(20);
            change_mode(value);
            edges(2);
            lose_avdd(1.7 * PERIOD_NS);
            wait_ready(1'b0);
            expect_level("mode_5k", mode_5k, value, "ready");

            scenario = {"change during a loss", direction};
            five_k = !value;
            wake(8'd16, 8'd160, 24, 160);
            edges(20);
            avdd_good = 1'b0;
            edges(10);
            sel_5k = value;
            edges(10);
            avdd_good = 1'b1;
            wait_ready(1'b0);
            expect_level("mode_5k", mode_5k, value, "ready");

            scenario = {"change as bias_ok returns after a loss", direction};
            five_k = !value;
            wake(8'd16, 8'd160, 24, 160);
            edges(20);
            lose_avdd(3.3 * PERIOD_NS);
            wait_bias_ok();
            edges(2);
            sel_5k = value;
            wait_ready(1'b0);
            expect_level("mode_5k", mode_5k, value, "ready");

            scenario = {"bias_ok glitch after a change", direction};
            five_k = !value;
            wake(8'd16, 8'd160, 24, 160);
            edges(20);
            change_mode(value);
            edges(6);
            glitch();
            wait_ready(1'b0);
            expect_level("mode_5k", mode_5k, value, "ready");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
