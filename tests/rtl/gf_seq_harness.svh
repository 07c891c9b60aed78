// ==============================================================================
// gf_seq_harness.svh  sequencer under test with the 128 kHz bench clock
// ==============================================================================
// Included inside a test module that has declared rst_n and en.

    logic clk = 1'b0;
    logic ph_p, ph_n, dum, pol, rest, dem, blk;

    gf_seq dut (.clk, .rst_n, .en, .ph_p, .ph_n, .dum, .pol, .rest, .dem, .blk);

    always #3906.25 clk = ~clk;
