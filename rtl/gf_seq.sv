// ==============================================================================
// gf_seq.sv  excitation and demodulation phase sequencer
// ==============================================================================
`timescale 1ns / 1ps

module gf_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic ph_p,
    output logic ph_n,
    output logic dum,
    output logic pol,
    output logic rest,
    output logic dem,
    output logic blk
);

    localparam int unsigned LAST  = 127;
    localparam int unsigned DEAD  = 2;
    localparam int unsigned BLANK = 6;

    logic       running;
    logic [6:0] count;

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    // A stop request waits for the end of the period, so every burst holds
    // whole periods and leaves no net charge in the cell.
    logic       running_next;
    logic [6:0] count_next;

    always_comb begin
        running_next = running;
        count_next   = count;
        if (running) begin
            if (count == 7'(LAST) && !en) begin
                running_next = 1'b0;
                count_next   = '0;
            end else begin
                count_next = count + 7'd1;
            end
        end else if (en) begin
            running_next = 1'b1;
            count_next   = '0;
        end
    end

    // ------------------------------------------------------------------------
    // Registered phases
    // ------------------------------------------------------------------------
    // The low sides change over in the middle of the dead time (c = 1 and 65),
    // and no demodulator control moves on a clock edge that moves the bridge.
    logic [5:0] half_count;
    logic [6:0] pol_count;
    logic [6:0] dem_count;
    assign half_count = count_next[5:0];
    assign pol_count  = count_next - 7'd1;
    assign dem_count  = count_next - 7'd3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            count   <= '0;
            ph_p    <= 1'b0;
            ph_n    <= 1'b0;
            dum     <= 1'b1;
            pol     <= 1'b0;
            rest    <= 1'b1;
            dem     <= 1'b0;
            blk     <= 1'b1;
        end else begin
            running <= running_next;
            count   <= count_next;
            ph_p    <= running_next && !count_next[6] && half_count >= 6'(DEAD);
            ph_n    <= running_next &&  count_next[6] && half_count >= 6'(DEAD);
            dum     <= !running_next || half_count < 6'(DEAD);
            pol     <= running_next && pol_count < 7'd64;
            rest    <= !running_next;
            dem     <= running_next && dem_count < 7'd64;
            blk     <= !running_next || half_count < 6'(BLANK) || half_count == 6'd63;
        end
    end

endmodule
