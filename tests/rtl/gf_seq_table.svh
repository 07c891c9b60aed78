// ==============================================================================
// gf_seq_table.svh  sequencer outputs expected at each tick
// ==============================================================================
// Included inside a test module. Bits run {ph_p, ph_n, dum, pol, rest, dem, blk}.

    localparam logic [6:0] IDLE_OUTPUTS = 7'b0010101;

    function automatic logic [6:0] tick_outputs(input int tick);
        int half;
        half = tick % 64;
        return {tick >= 2 && tick <= 63,
                tick >= 66 && tick <= 127,
                half <= 1,
                tick >= 1 && tick <= 64,
                1'b0,
                tick >= 3 && tick <= 66,
                half <= 5 || half == 63};
    endfunction

    function automatic string output_name(input int index);
        case (index)
            0:       return "ph_p";
            1:       return "ph_n";
            2:       return "dum";
            3:       return "pol";
            4:       return "rest";
            5:       return "dem";
            default: return "blk";
        endcase
    endfunction
