// ==============================================================================
// gf_model_bench.sv  model channel on the sequencer at one cell size
// ==============================================================================
`timescale 1ns / 1ps

module gf_model_bench;

    localparam real STEP_NS  = 31.25;
    localparam real CLOCK_NS = 7812.5;

    // Same timing as the transistor benches: reset until 200 us, clock edges
    // at half periods, phases 2 us after each edge. Period n of the excitation
    // then starts at (n - 1) ms + 209.03125 us.
    localparam real PERIOD_NS = 1.0e6;
    localparam real FIRST_NS  = 209031.25;
    localparam real DELAY_NS  = 2000.0;

    logic clk  = 1'b0;
    logic step = 1'b0;
    logic rst_n = 1'b0;
    logic en    = 1'b1;
    logic ph_p, ph_n, dum, pol, rest, dem, blk;
    logic d_ph_p, d_ph_n, d_dum, d_pol, d_rest, d_dem, d_blk;
    real  r_cell, v_out;

    initial begin
        #(CLOCK_NS / 2.0);
        forever #(CLOCK_NS / 2.0) clk = !clk;
    end

    always #(STEP_NS / 2.0) step = !step;

    initial #200000 rst_n = 1'b1;

    gf_seq sequencer (
        .clk(clk), .rst_n(rst_n), .en(en),
        .ph_p(ph_p), .ph_n(ph_n), .dum(dum), .pol(pol), .rest(rest), .dem(dem), .blk(blk)
    );

    always @(ph_p) d_ph_p <= #(DELAY_NS) ph_p;
    always @(ph_n) d_ph_n <= #(DELAY_NS) ph_n;
    always @(dum)  d_dum  <= #(DELAY_NS) dum;
    always @(pol)  d_pol  <= #(DELAY_NS) pol;
    always @(rest) d_rest <= #(DELAY_NS) rest;
    always @(dem)  d_dem  <= #(DELAY_NS) dem;
    always @(blk)  d_blk  <= #(DELAY_NS) blk;

    gf_model #(.STEP(STEP_NS * 1e-9)) channel (
        .step(step), .r_seg(r_cell), .r_in(r_cell),
        .ph_p(d_ph_p), .ph_n(d_ph_n), .dum(d_dum), .pol(d_pol), .rest(d_rest),
        .dem(d_dem), .blk(d_blk), .v_out(v_out)
    );

    // ------------------------------------------------------------------------
    // Output means
    // ------------------------------------------------------------------------
    // Periods 3 and 4 are the window of the specification's transistor rows,
    // and the second period that of the channel benches' _p2 figures.
    real sum_second = 0.0, sum_late = 0.0;
    real now_ns;
    int  periods = 4;
    int  dump = 0;
    reg [8*256-1:0] dump_path;

    always @(posedge step) begin
        now_ns = $realtime;
        if (now_ns > FIRST_NS + PERIOD_NS && now_ns <= FIRST_NS + 2.0 * PERIOD_NS)
            sum_second = sum_second + v_out * STEP_NS;
        if (now_ns > FIRST_NS + 2.0 * PERIOD_NS && now_ns <= FIRST_NS + 4.0 * PERIOD_NS)
            sum_late = sum_late + v_out * STEP_NS;
    end

    // ------------------------------------------------------------------------
    // Output samples
    // ------------------------------------------------------------------------
    // +dump=FILE writes the output at every clock edge from the third period
    // on, 128 samples a period, for the recorded spectrum.
    always @(posedge clk)
        if (dump != 0 && $realtime > FIRST_NS + 2.0 * PERIOD_NS)
            $fdisplay(dump, "%.9e %.12e", $realtime * 1e-9, v_out);

    initial begin
        if (!$value$plusargs("rcell=%f", r_cell)) begin
            $display("ERROR gf_model_bench: no +rcell");
            $finish(1);
        end
        if ($value$plusargs("periods=%d", periods) && periods < 4) begin
            $display("ERROR gf_model_bench: fewer than 4 periods");
            $finish(1);
        end
        if ($value$plusargs("dump=%s", dump_path)) begin
            dump = $fopen(dump_path, "w");
            if (dump == 0) begin
                $display("ERROR gf_model_bench: cannot write %0s", dump_path);
                $finish(1);
            end
        end
        #(FIRST_NS + periods * PERIOD_NS + STEP_NS);
        if (dump != 0)
            $fclose(dump);
        $display("rcell = %.6e", r_cell);
        $display("vo_second = %.9e", sum_second / PERIOD_NS);
        $display("vo_late = %.9e", sum_late / (2.0 * PERIOD_NS));
        $finish;
    end

endmodule
