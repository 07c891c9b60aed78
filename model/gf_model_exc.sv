// ==============================================================================
// gf_model_exc.sv  excitation source and H-bridge
// ==============================================================================
`timescale 1ns / 1ps

module gf_model_exc (
    input  logic ph_p,
    input  logic ph_n,
    input  real  v_term,
    output real  i_cell
);

    // source current at the driven terminal's voltage
    real i_source;

    gf_model_table #(.NAME("exc_current")) source (.x(v_term), .y(i_source));

    // In the dead time the current flows in the dummy load, not the cell.
    always @*
        i_cell = ph_p ? i_source : (ph_n ? -i_source : 0.0);

endmodule
