// ==============================================================================
// gf_seq_en_tb.sv  sequencer bursts under early enable release
// ==============================================================================
`timescale 1ns / 1ps

module gf_seq_en_tb;

    logic rst_n = 1'b0;
    logic en = 1'b0;
`include "gf_seq_harness.svh"
`include "gf_seq_table.svh"

    localparam int SHOWN = 40;
`include "gf_seq_checks.svh"

    // ------------------------------------------------------------------------
    // Phase table
    // ------------------------------------------------------------------------
    task automatic check_tick(input int tick);
        logic [6:0] seen, wanted;
        seen   = {ph_p, ph_n, dum, pol, rest, dem, blk};
        wanted = tick_outputs(tick);
        for (int index = 0; index < 7; index++)
            expect_true(seen[6 - index] === wanted[6 - index], $sformatf("%s at tick %0d", output_name(index), tick));
        expect_true(!(ph_p && ph_n), $sformatf("both bridge phases at tick %0d", tick));
        expect_true(!(dum && (ph_p || ph_n)), $sformatf("dummy with a bridge phase at tick %0d", tick));
    endtask

    task automatic check_idle(input string where);
        expect_true(ph_p === 1'b0 && ph_n === 1'b0, {"bridge open ", where});
        expect_true(dum === 1'b1 && rest === 1'b1 && blk === 1'b1, {"idle phases ", where});
        expect_true(pol === 1'b0 && dem === 1'b0, {"ea_p return and straight demodulator ", where});
    endtask

    // ------------------------------------------------------------------------
    // One burst, en released at a given tick of its last period
    // ------------------------------------------------------------------------
    task automatic burst(input int periods, input int release_tick);
        int tick, high_p, high_n, ticks;
        high_p = 0;
        high_n = 0;
        ticks  = 0;
        @(negedge clk) en = 1'b1;
        forever begin
            @(posedge clk);
            #1;
            if (rest) break;
            tick = ticks % 128;
            check_tick(tick);
            high_p += ph_p;
            high_n += ph_n;
            if (ticks / 128 == periods - 1 && tick == release_tick)
                en = 1'b0;
            ticks++;
            if (ticks > 128 * (periods + 2)) begin
                expect_true(1'b0, "burst never ended");
                break;
            end
        end
        expect_true(ticks == 128 * periods, $sformatf("burst of %0d ticks, %0d periods asked", ticks, periods));
        expect_true(high_p == high_n, $sformatf("ph_p %0d ticks against ph_n %0d", high_p, high_n));
        expect_true(high_p == 62 * periods, $sformatf("ph_p %0d ticks in %0d periods", high_p, periods));
        check_idle("after burst");
    endtask

    initial begin
        repeat (3) @(posedge clk);
        #1 check_idle("in reset");
        @(negedge clk) rst_n = 1'b1;
        @(posedge clk) #1 check_idle("enable low");

        burst(1, 30);
        burst(2, 64);
        burst(1, 100);
        burst(3, 127);

        // reset aborts at once
        @(negedge clk) en = 1'b1;
        repeat (40) @(posedge clk);
        #1 rst_n = 1'b0;
        #1 check_idle("reset in a burst");

        $display("gf_seq_en_tb: %0d checks, %0d failed", checks, failures);
        if (failures == 0) $display("PASS gf_seq_en_tb");
        else $display("FAIL gf_seq_en_tb");
        $finish;
    end

endmodule
