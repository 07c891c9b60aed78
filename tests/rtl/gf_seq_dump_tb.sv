// ==============================================================================
// gf_seq_dump_tb.sv  sequencer outputs tick by tick after reset
// ==============================================================================
// Writes the idle outputs in reset and then the outputs after each of the
// first 256 clock edges after reset, with en high throughout as in the
// channel benches, to the file given by +out=FILE.
// tests/scripts/all.tcl holds benches/phases.spice to it.
`timescale 1ns / 1ps

module gf_seq_dump_tb;

    logic rst_n = 1'b0;
    logic en = 1'b1;
`include "gf_seq_harness.svh"

    initial begin
        string path;
        int out;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "gf_seq_dump_tb: no +out=FILE");
        out = $fopen(path, "w");
        if (out == 0) $fatal(1, "gf_seq_dump_tb: can't write %s", path);
        repeat (3) @(posedge clk);
        #1 $fdisplay(out, "idle %b %b %b %b %b %b %b", ph_p, ph_n, dum, pol, rest, dem, blk);
        @(negedge clk) rst_n = 1'b1;
        for (int tick = 0; tick < 256; tick++) begin
            @(posedge clk);
            #1 $fdisplay(out, "%0d %b %b %b %b %b %b %b", tick, ph_p, ph_n, dum, pol, rest, dem, blk);
        end
        $fclose(out);
        $finish;
    end

endmodule
