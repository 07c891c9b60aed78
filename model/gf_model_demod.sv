// ==============================================================================
// gf_model_demod.sv  blanked switch demodulator
// ==============================================================================
`timescale 1ns / 1ps

module gf_model_demod (
    input  logic dem,
    input  logic blk,
    input  real  v_in,
    output real  v_out,
    output logic track
);

    always @* begin
        v_out = dem ? v_in : -v_in;
        track = !blk;
    end

endmodule
