// ==============================================================================
// gf_seq_checks.svh  check counting of the sequencer benches
// ==============================================================================
// Included inside a bench module that has declared the localparam SHOWN.

    int checks   = 0;
    int failures = 0;

    task automatic expect_true(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %s at %.3f us", what, $realtime / 1000.0);
        end
    endtask
