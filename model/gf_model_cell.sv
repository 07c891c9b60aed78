// ==============================================================================
// gf_model_cell.sv  four-electrode bench cell with outer double layers
// ==============================================================================
`timescale 1ns / 1ps

module gf_model_cell #(
    parameter real CDL  = 100e-9,
    parameter real RCT  = 1e6,
    parameter real STEP = 31.25e-9
) (
    input  logic step,
    input  real  r_seg,
    input  real  r_in,
    input  real  vsol,
    input  real  i_cell,
    output real  v_sense,
    output real  v_term
);

    // double layers of ea_p and ea_n, positive with current into the terminal
    real v_dl_p = 0.0;
    real v_dl_n = 0.0;
    real i_last = 0.0;

    always @(posedge step) begin
        v_dl_p <= v_dl_p + STEP * ( i_cell - v_dl_p / RCT) / CDL;
        v_dl_n <= v_dl_n + STEP * (-i_cell - v_dl_n / RCT) / CDL;
        i_last <= i_cell;
    end

    // The return amplifier holds the middle of the inner segment at vsol.
    // The driven terminal is taken from the last step's current, which
    // breaks the loop through the source's output resistance.
    always @* begin
        v_sense = i_cell * r_in;
        if (i_last >= 0.0)
            v_term = vsol + i_last * (r_seg + r_in / 2.0) + v_dl_p;
        else
            v_term = vsol - i_last * (r_seg + r_in / 2.0) + v_dl_n;
    end

endmodule
