// ==============================================================================
// seq_reset.sv  unknown sequencer outputs from time zero on
// ==============================================================================
`timescale 1ns / 1ps

module seq_reset;

    localparam int SHOWN = 40;

    logic rst_n;
    logic en = 1'b0;
`include "gf_seq_harness.svh"

    // The reset is driven from an unknown start by a nonblocking assignment,
    // so the change to 0 comes after every process has started and the
    // flip-flops see it as a negative edge at time zero, as a power-on reset
    // would be. A 0 given at the declaration makes no event, and the outputs
    // would stay unknown until the first clock edge.
    initial rst_n <= 1'b0;

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------
    int samples  = 0;
    int unknowns = 0;

    task automatic sample(input string where);
        logic [6:0] seen;
        seen = {ph_p, ph_n, dum, pol, rest, dem, blk};
        samples++;
        if ($isunknown(seen)) begin
            unknowns++;
            if (unknowns <= SHOWN)
                $display("UNKNOWN %b (ph_p ph_n dum pol rest dem blk) %s at %.3f us",
                         seen, where, $realtime / 1000.0);
        end
    endtask

    // Time zero and each input change are sampled 1 ps later, once the
    // outputs have followed, because a sample at the change itself sees the
    // values from before it.
    initial #0.001 sample("at time zero");

    always @(ph_p or ph_n or dum or pol or rest or dem or blk) sample("on a change");
    always @(rst_n or en) #0.001 sample("after an input change");
    always @(posedge clk) sample("at a rising clock edge");
    always @(negedge clk) sample("at a falling clock edge");
    always @(posedge clk) #1 sample("after a rising clock edge");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // a burst with en released in mid-period
        @(negedge clk) en = 1'b1;
        repeat (128 + 30) @(posedge clk);
        @(negedge clk) en = 1'b0;
        repeat (128) @(posedge clk);

        // reset in mid-period, released with en high and then with en low
        @(negedge clk) en = 1'b1;
        repeat (90) @(posedge clk);
        #2000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        repeat (40) @(posedge clk);
        #1500 rst_n = 1'b0;
        #1000 en = 1'b0;
        #1000 rst_n = 1'b1;
        repeat (10) @(posedge clk);

        // en raised and dropped within a period, then a whole period
        @(negedge clk) en = 1'b1;
        repeat (20) @(posedge clk);
        @(negedge clk) en = 1'b0;
        repeat (20) @(posedge clk);
        @(negedge clk) en = 1'b1;
        repeat (128) @(posedge clk);
        @(negedge clk) en = 1'b0;
        repeat (140) @(posedge clk);

        // reset while idle
        #3000 rst_n = 1'b0;
        #5000 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #2;

        $display("seq_reset: %0d samples of the seven outputs", samples);
        $display("samples = %0d", samples);
        $display("unknowns = %0d", unknowns);
        $display("seq_reset complete");
        $finish;
    end

endmodule
