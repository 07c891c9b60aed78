// ==============================================================================
// gf_model_buf.sv  hold filter and output followers
// ==============================================================================
`timescale 1ns / 1ps

module gf_model_buf #(
    parameter real STEP = 31.25e-9
) (
    input  logic step,
    input  real  tau,
    input  logic track,
    input  real  v_in,
    output real  v_out
);

    // The filter capacitors hold while the demodulator is open.
    real v_hold = 0.0;

    always @(posedge step)
        if (track)
            v_hold <= v_hold + (v_in - v_hold) * (1.0 - $exp(-STEP / tau));

    gf_model_table #(.NAME("buf_transfer")) followers (.x(v_hold), .y(v_out));

endmodule
