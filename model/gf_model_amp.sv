// ==============================================================================
// gf_model_amp.sv  capacitively coupled amplifier with reset
// ==============================================================================
`timescale 1ns / 1ps

module gf_model_amp (
    input  logic rst_amp,
    input  real  v_in,
    output real  v_out
);

    // Cs holds the input that was present when the reset opened.
    real v_reset = 0.0;
    real v_signal;

    always @(rst_amp or v_in)
        if (rst_amp)
            v_reset = v_in;

    always @*
        v_signal = v_in - v_reset;

    gf_model_table #(.NAME("amp_transfer")) transfer (.x(v_signal), .y(v_out));

endmodule
