// ==============================================================================
// gf_model.sv  real-number model of one channel with its cell
// ==============================================================================
`timescale 1ns / 1ps

module gf_model #(
    parameter real STEP = 31.25e-9
) (
    input  logic step,
    input  real  r_seg,
    input  real  r_in,
    input  logic ph_p,
    input  logic ph_n,
    input  logic dum,
    input  logic pol,
    input  logic rest,
    input  logic dem,
    input  logic blk,
    output real  v_out
);

    real vsol, tau, zero;
    real v_term, i_cell, v_sense, v_amp, v_demod;
    logic track;

    assign zero = 0.0;

    // ------------------------------------------------------------------------
    // Fitted constants
    // ------------------------------------------------------------------------
    gf_model_table #(.NAME("exc_vsol")) solution (.x(zero), .y(vsol));
    gf_model_table #(.NAME("buf_tau"))  lowpass  (.x(zero), .y(tau));

    // ------------------------------------------------------------------------
    // Signal path
    // ------------------------------------------------------------------------
    gf_model_exc exc (
        .ph_p(ph_p), .ph_n(ph_n), .v_term(v_term), .i_cell(i_cell)
    );

    gf_model_cell #(.STEP(STEP)) electrodes (
        .step(step), .r_seg(r_seg), .r_in(r_in), .vsol(vsol),
        .i_cell(i_cell), .v_sense(v_sense), .v_term(v_term)
    );

    // rst_amp follows rest through the excitation block's drivers.
    gf_model_amp amp (
        .rst_amp(rest), .v_in(v_sense), .v_out(v_amp)
    );

    gf_model_demod demod (
        .dem(dem), .blk(blk), .v_in(v_amp), .v_out(v_demod), .track(track)
    );

    gf_model_buf #(.STEP(STEP)) buffer (
        .step(step), .tau(tau), .track(track), .v_in(v_demod), .v_out(v_out)
    );

endmodule
