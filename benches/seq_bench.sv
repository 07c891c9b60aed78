// ==============================================================================
// seq_bench.sv  self-checking sequencer bench around the channel model
// ==============================================================================
`timescale 1ns / 1ps

module seq_bench;

    localparam real STEP_NS   = 31.25;
    localparam real CURRENT   = 10e-6;
    localparam real GAIN      = 8.0;
    localparam real TOLERANCE = 0.005;
    localparam int  PERIOD    = 128;
    localparam int  STEPS     = 32000;
    localparam int  SHOWN     = 40;

    logic rst_n;
    logic en = 1'b0;
`include "gf_seq_harness.svh"
`include "gf_seq_table.svh"

    // The reset is driven from an unknown start by a nonblocking assignment,
    // so the change to 0 comes after every process has started and the
    // flip-flops see it as a negative edge at time zero. A 0 given at the
    // declaration makes no event, and the outputs would stay unknown until
    // the first clock edge.
    initial rst_n <= 1'b0;

    // ------------------------------------------------------------------------
    // Channel models at two cell sizes
    // ------------------------------------------------------------------------
    logic step = 1'b0;
    real  r_small = 5.0e3;
    real  r_large = 21.3e3;
    real  v_small, v_large;

    always #(STEP_NS / 2.0) step = !step;

    gf_model #(.STEP(STEP_NS * 1e-9)) channel_small (
        .step(step), .r_seg(r_small), .r_in(r_small),
        .ph_p(ph_p), .ph_n(ph_n), .dum(dum), .pol(pol), .rest(rest), .dem(dem), .blk(blk),
        .v_out(v_small)
    );

    gf_model #(.STEP(STEP_NS * 1e-9)) channel_large (
        .step(step), .r_seg(r_large), .r_in(r_large),
        .ph_p(ph_p), .ph_n(ph_n), .dum(dum), .pol(pol), .rest(rest), .dem(dem), .blk(blk),
        .v_out(v_large)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
`include "gf_seq_checks.svh"

    // ------------------------------------------------------------------------
    // Reference state
    // ------------------------------------------------------------------------
    bit running_ref = 1'b0;
    int tick_ref    = 0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            running_ref <= 1'b0;
            tick_ref    <= 0;
        end else if (running_ref) begin
            if (tick_ref == PERIOD - 1 && !en)
                running_ref <= 1'b0;
            tick_ref <= (tick_ref + 1) % PERIOD;
        end else if (en) begin
            running_ref <= 1'b1;
            tick_ref    <= 0;
        end

    // ------------------------------------------------------------------------
    // Bursts and output means
    // ------------------------------------------------------------------------
    bit  in_burst = 1'b0;
    int  burst_ticks, high_p, high_n, last_tick;
    int  bursts = 0, cut_bursts = 0, last_length = 0;
    real sum_small = 0.0, sum_large = 0.0;
    int  steps = 0, mean_periods = 0;
    real worst_small = 0.0, worst_large = 0.0;
    bit  holding = 1'b0;
    real held_small, held_large;

    always @(posedge step) begin
        sum_small = sum_small + v_small;
        sum_large = sum_large + v_large;
        steps++;
    end

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check_mean(input real sum, input real r_cell, inout real worst, input string name);
        real mean, wanted, error;
        mean   = sum / steps;
        wanted = GAIN * CURRENT * r_cell;
        error  = (mean - wanted) / wanted;
        if (magnitude(error) > magnitude(worst))
            worst = error;
        expect_true(mean > 0.0, $sformatf("%s cell mean %.6f V not positive", name, mean));
        expect_true(magnitude(error) <= TOLERANCE,
                    $sformatf("%s cell mean %.6f V against %.6f V", name, mean, wanted));
    endtask

    task automatic end_burst(input bit cut);
        bursts++;
        last_length = burst_ticks;
        in_burst    = 1'b0;
        if (cut) begin
            cut_bursts++;
            return;
        end
        expect_true(high_p == high_n, $sformatf("ph_p %0d ticks against ph_n %0d", high_p, high_n));
        expect_true(high_p > 0 && high_p % 62 == 0, $sformatf("ph_p %0d ticks in a burst", high_p));
        expect_true(burst_ticks % PERIOD == 0 && last_tick == PERIOD - 1,
                    $sformatf("burst of %0d ticks ended after tick %0d", burst_ticks, last_tick));
    endtask

    // A period ends at the sample of the next period's c = 0 or of the first
    // idle tick. The first period of a burst is left out of the means.
    task automatic close_period;
        if (in_burst && burst_ticks > 0 && burst_ticks % PERIOD == 0) begin
            if (burst_ticks >= 2 * PERIOD) begin
                mean_periods++;
                expect_true(steps == STEPS, $sformatf("period of %0d model steps", steps));
                check_mean(sum_small, r_small, worst_small, "small");
                check_mean(sum_large, r_large, worst_large, "large");
            end
            sum_small = 0.0;
            sum_large = 0.0;
            steps     = 0;
        end
    endtask

    // The models hold from a sample that finds blk high for as long as it
    // stays high, which covers every idle time as well as the blanking.
    task automatic check_hold;
        if (!blk) begin
            holding = 1'b0;
        end else if (!holding) begin
            holding    = 1'b1;
            held_small = v_small;
            held_large = v_large;
        end else begin
            expect_true(v_small == held_small, $sformatf("small cell output moved to %.6f V while held", v_small));
            expect_true(v_large == held_large, $sformatf("large cell output moved to %.6f V while held", v_large));
        end
    endtask

    task automatic check_outputs(input string where);
        logic [6:0] seen, wanted;
        seen   = {ph_p, ph_n, dum, pol, rest, dem, blk};
        wanted = running_ref ? tick_outputs(tick_ref) : IDLE_OUTPUTS;
        for (int index = 0; index < 7; index++)
            expect_true(seen[6 - index] === wanted[6 - index], $sformatf("%s %s", output_name(index), where));
    endtask

    // ------------------------------------------------------------------------
    // Samples
    // ------------------------------------------------------------------------
    always @(posedge clk) begin
        #1;
        if (running_ref)
            check_outputs($sformatf("at tick %0d", tick_ref));
        else
            check_outputs("while idle");
        close_period;
        if (!rest) begin
            if (!in_burst) begin
                in_burst    = 1'b1;
                burst_ticks = 0;
                high_p      = 0;
                high_n      = 0;
                sum_small   = 0.0;
                sum_large   = 0.0;
                steps       = 0;
            end
            burst_ticks++;
            high_p += ph_p;
            high_n += ph_n;
            last_tick = tick_ref;
        end else if (in_burst) begin
            end_burst(1'b0);
        end
        check_hold;
    end

    // Reset gives the idle state at once, between clock edges.
    always @(negedge rst_n) begin
        #1;
        check_outputs("after reset");
        if (in_burst)
            end_burst(1'b1);
        check_hold;
    end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Each edge is followed past its sample, so the stimulus reads the
    // burst count that the edge produced.
    task automatic next_tick;
        @(posedge clk);
        #2;
    endtask

    task automatic wait_burst_end(input int earlier, input int limit);
        int ticks;
        ticks = 0;
        while (bursts == earlier && ticks < limit) begin
            next_tick;
            ticks++;
        end
        expect_true(bursts > earlier, "burst never ended");
    endtask

    // en rises after the given idle ticks and falls at drop_tick of the last
    // period asked for.
    task automatic burst(input int idle_ticks, input int periods, input int drop_tick);
        int earlier;
        earlier = bursts;
        repeat (idle_ticks) @(posedge clk);
        @(negedge clk) en = 1'b1;
        repeat (PERIOD * (periods - 1) + drop_tick + 1) @(posedge clk);
        @(negedge clk) en = 1'b0;
        wait_burst_end(earlier, 2 * PERIOD);
        expect_true(last_length == PERIOD * periods,
                    $sformatf("burst of %0d ticks, %0d periods asked", last_length, periods));
    endtask

    // Reset in mid-period of a running burst, held for hold_ns. The burst
    // restarts at c = 0 if en is still high at release.
    task automatic reset_in_burst(input int ticks_before, input real hold_ns, input bit en_at_release);
        int earlier;
        earlier = bursts;
        @(negedge clk) en = 1'b1;
        repeat (ticks_before) @(posedge clk);
        #2000 rst_n = 1'b0;
        #(hold_ns) en = en_at_release;
        rst_n = 1'b1;
        expect_true(bursts == earlier + 1 && cut_bursts > 0 && last_length == ticks_before,
                    $sformatf("reset after %0d ticks left a burst of %0d", ticks_before, last_length));
    endtask

    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // lengths, idle ticks ahead of en and the tick at which en falls
        burst(0, 3, 30);
        burst(1, 2, 64);
        burst(5, 4, 100);
        burst(12, 1, 127);
        burst(3, 2, 0);

        // en low from c = 40 to c = 90 of a period does not stop the burst
        begin
            int earlier;
            earlier = bursts;
            @(negedge clk) en = 1'b1;
            repeat (PERIOD + 41) @(posedge clk);
            @(negedge clk) en = 1'b0;
            repeat (50) @(posedge clk);
            @(negedge clk) en = 1'b1;
            repeat (PERIOD - 90 + 11) @(posedge clk);
            @(negedge clk) en = 1'b0;
            wait_burst_end(earlier, 2 * PERIOD);
            expect_true(last_length == 3 * PERIOD, $sformatf("burst of %0d ticks with en low in mid-period", last_length));
        end

        // reset in mid-period, released with en high: a new burst from c = 0
        reset_in_burst(PERIOD + 50, 3 * 7812.5, 1'b1);
        begin
            int earlier;
            earlier = bursts;
            repeat (2 * PERIOD) @(posedge clk);
            @(negedge clk) en = 1'b0;
            wait_burst_end(earlier, 2 * PERIOD);
            expect_true(last_length == 2 * PERIOD, $sformatf("burst of %0d ticks after reset", last_length));
        end

        // reset within a tick, released with en low: idle
        reset_in_burst(70, 1000.0, 1'b0);
        repeat (20) @(posedge clk);

        // reset while idle
        #3000 rst_n = 1'b0;
        #20000 rst_n = 1'b1;
        burst(2, 2, 127);
        repeat (10) @(posedge clk);
        #2;

        expect_true(bursts == 10 && cut_bursts == 2, $sformatf("%0d bursts, %0d cut by reset", bursts, cut_bursts));
        expect_true(mean_periods == 11, $sformatf("%0d periods with a checked mean", mean_periods));

        $display("seq_bench: %0d bursts, %0d cut by reset, %0d periods with checked means", bursts, cut_bursts, mean_periods);
        $display("seq_bench: worst mean error %+.2e %% at 5 kohm, %+.2e %% at 21.3 kohm", 100.0 * worst_small, 100.0 * worst_large);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("seq_bench complete");
        $finish;
    end

endmodule
