// ------------------------------------------------------------------
// haylet_seq_reset.sv  Reset test of the sequencer for unknown outputs
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module haylet_seq_reset;

    localparam real PERIOD_NS = 1000.0;
    localparam int  CASES     = 6;
    localparam int  ZERO      = 0;
    localparam int  UNKNOWN   = 1;
    localparam int  ARBITRARY = 2;

    // ------------------------------------------------------------------
    // Sequencers
    // ------------------------------------------------------------------

    // Cases 0 to 2 are held by rst_n and cases 3 to 5 by pd, each with
    // the other inputs at zero, unknown or arbitrary.
    logic       clk          [CASES];
    logic       rst_n        [CASES];
    logic       pd           [CASES];
    logic       bias_ok      [CASES];
    logic       sel_5k       [CASES];
    logic [7:0] settle_count [CASES];
    logic [7:0] ready_count  [CASES];
    logic       bias_en      [CASES];
    logic       clamp        [CASES];
    logic       ready        [CASES];
    logic       mode_5k      [CASES];

    for (genvar index = 0; index < CASES; index++) begin : sequencer
        haylet_seq dut (
            .clk          (clk[index]),
            .rst_n        (rst_n[index]),
            .pd           (pd[index]),
            .bias_ok      (bias_ok[index]),
            .sel_5k       (sel_5k[index]),
            .settle_count (settle_count[index]),
            .ready_count  (ready_count[index]),
            .bias_en      (bias_en[index]),
            .clamp        (clamp[index]),
            .ready        (ready[index]),
            .mode_5k      (mode_5k[index])
        );
    end

    // ------------------------------------------------------------------
    // Inputs
    // ------------------------------------------------------------------
    int seed = 20261224;
    bit held = 1'b1;

    function automatic logic filled(input int fill);
        case (fill)
            ZERO:    return 1'b0;
            UNKNOWN: return 1'bx;
            default: return $random(seed) & 1;
        endcase
    endfunction

    function automatic logic [7:0] filled_count(input int fill);
        case (fill)
            ZERO:    return 8'd0;
            UNKNOWN: return 8'bx;
            default: return $random(seed);
        endcase
    endfunction

    // One cycle of inputs: held, every other input is filled. Released,
    // the clock runs, bias_ok stays low and the counts keep their fill.
    // sel_5k is then driven low, high, or with a new random level each
    // cycle, so that the mode moves in the wait.
    task automatic drive(input int phase);
        for (int index = 0; index < CASES; index++) begin
            int fill;
            bit by_pd;
            fill  = index % 3;
            by_pd = index >= 3;

            if (held) begin
                rst_n[index]   = by_pd ? filled(fill) : 1'b0;
                pd[index]      = by_pd ? 1'b1 : filled(fill);
                bias_ok[index] = filled(fill);
                sel_5k[index]  = filled(fill);
                clk[index]     = fill == ARBITRARY ? phase[0] : filled(fill);
            end else begin
                rst_n[index]   = 1'b1;
                pd[index]      = 1'b0;
                bias_ok[index] = 1'b0;
                sel_5k[index]  = fill == ZERO ? 1'b0 : fill == UNKNOWN ? 1'b1 : filled(fill);
                clk[index]     = phase[0];
            end
            settle_count[index] = filled_count(fill);
            ready_count[index]  = filled_count(fill);
        end
    endtask

    // ------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------
    int unknown_outputs;
    int samples;

    function automatic void count_unknowns(input string when);
        for (int index = 0; index < CASES; index++) begin
            logic [3:0] outputs;
            outputs = {bias_en[index], clamp[index], ready[index], mode_5k[index]};
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                samples++;
                if ($isunknown(outputs[bit_index])) begin
                    unknown_outputs++;
                    $display("UNKNOWN %0.3f us  case %0d  %s: bias_en clamp ready mode_5k = %b",
                             $realtime / 1000.0, index, when, outputs);
                end
            end
        end
    endfunction

    // Every input starts unknown, then the hold is applied for 20
    // cycles and released for 40.
    initial begin
        #(PERIOD_NS / 10);
        for (int phase = 0; phase < 40; phase++) begin
            drive(phase);
            #1 count_unknowns("held");
            #(PERIOD_NS / 2 - 1);
        end

        held = 1'b0;
        for (int phase = 0; phase < 80; phase++) begin
            drive(phase);
            #1 count_unknowns("released");
            #(PERIOD_NS / 2 - 1);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
