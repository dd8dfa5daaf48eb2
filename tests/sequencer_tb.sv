// ======================================================================================================
// sequencer_tb.sv    random power-good and enable sequences
// ======================================================================================================

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD       = 1000.0;
    localparam real FALL_LIMIT   = 1.0;
    localparam real EDGE_GUARD   = 3.0;
    localparam int  TRIALS       = 400;
    localparam int  RELEASE_EDGE = 18;

    logic clk   = 1'b0;
    logic en    = 1'b0;
    logic pgood = 1'b0;
    wire  ready;

    int  seed     = 17;
    int  failures = 0;
    int  releases = 0;
    real both_since;
    real both_fell;

    sequencer dut (.clk(clk), .en(en), .pgood(pgood), .ready(ready));

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    // READY rises on the rising clock edge that brings the count of edges with PGOOD and EN both high
    // to RELEASE_EDGE, two through the synchroniser and sixteen counted. Any low on either input
    // starts the count again.
    wire both_high = pgood && en;
    int  edges     = 0;
    wire expected  = both_high && edges >= RELEASE_EDGE;

    always @(posedge clk or negedge both_high) begin
        if (!both_high)
            edges <= 0;
        else if (edges < RELEASE_EDGE)
            edges <= edges + 1;
    end

    always @(negedge clk) begin
        if (ready !== expected) begin
            failures++;
            $display("%0t: READY %b against %b from the model, %0d edges with PGOOD and EN high",
                     $time, ready, expected, edges);
        end
    end

    // reference timing
    always @(pgood or en) begin
        if (pgood && en)
            both_since = $realtime;
        else
            both_fell = $realtime;
    end

    // release window
    always @(posedge ready) begin
        if (!(pgood && en)) begin
            failures++;
            $display("%0t: READY rose with PGOOD %b and EN %b", $time, pgood, en);
        end else if ($realtime - both_since < 16.0 * PERIOD || $realtime - both_since > 19.0 * PERIOD) begin
            failures++;
            $display("%0t: READY rose %0.2f cycles after release", $time,
                     ($realtime - both_since) / PERIOD);
        end else begin
            releases++;
        end
    end

    // prompt fall, no late release
    always @(negedge clk) begin
        if (ready && !(pgood && en) && $realtime - both_fell > FALL_LIMIT) begin
            failures++;
            $display("%0t: READY still high after PGOOD or EN fell", $time);
        end
        if (!ready && pgood && en && $realtime - both_since > 19.0 * PERIOD) begin
            failures++;
            $display("%0t: READY still low %0.2f cycles after release", $time,
                     ($realtime - both_since) / PERIOD);
        end
        if ($isunknown(ready)) begin
            failures++;
            $display("%0t: READY unknown", $time);
        end
    end

    always @(negedge pgood or negedge en) begin
        #(FALL_LIMIT);
        if (ready !== 1'b0) begin
            failures++;
            $display("%0t: READY did not fall within %0.1f ns", $time, FALL_LIMIT);
        end
    end

    // stimulus
    task automatic wait_cycles(input int cycles);
        real phase;

        // Input edges are kept at least EDGE_GUARD from either clock edge, so that neither the
        // zero-delay logic nor the model sees an input and the clock change together.
        #(cycles * PERIOD + 1.0 + ($urandom % 997));
        phase = $realtime - $floor($realtime / (PERIOD / 2)) * (PERIOD / 2);
        if (phase < EDGE_GUARD || phase > PERIOD / 2 - EDGE_GUARD)
            #(2.0 * EDGE_GUARD);
    endtask

    initial begin
        void'($urandom(seed));
        both_since = 0.0;
        both_fell  = 0.0;
        wait_cycles(3);

        for (int trial = 0; trial < TRIALS; trial++) begin
            case ($urandom % 4)
                0: begin en = 1'b1; wait_cycles($urandom % 3); pgood = 1'b1; end
                1: begin pgood = 1'b1; wait_cycles($urandom % 3); en = 1'b1; end
                2: begin en = 1'b1; pgood = 1'b1; end
                3: begin pgood = 1'b1; #(0.3 + ($urandom % 50) / 100.0); pgood = 1'b0; en = 1'b1; end
            endcase

            if ($urandom % 3 == 0)
                wait_cycles(10 + $urandom % 12);
            else
                wait_cycles(20 + $urandom % 20);

            if ($urandom % 2)
                pgood = 1'b0;
            else
                en = 1'b0;
            wait_cycles($urandom % 3);
            pgood = 1'b0;
            en    = $urandom % 2;
            wait_cycles(1 + $urandom % 4);
        end

        if (releases < TRIALS / 3) begin
            failures++;
            $display("only %0d releases in %0d trials", releases, TRIALS);
        end
        $display("releases = %0d", releases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
