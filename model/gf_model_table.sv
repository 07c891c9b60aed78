// ==============================================================================
// gf_model_table.sv  measured transfer curve with linear interpolation
// ==============================================================================
`timescale 1ns / 1ps

module gf_model_table #(
    parameter string NAME = "",
    parameter int    SIZE = 32
) (
    input  real x,
    output real y
);

    real    xs [0:SIZE-1];
    real    ys [0:SIZE-1];
    integer count;

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // Lines are "name count" followed by count lines of x and y, rising in x.
    // A constant is a table of one point, and lines from # on are comments.
    // A table that is missing, too long or out of order stops the run.
    reg [8*32-1:0]  key;
    reg [8*256-1:0] path;
    reg [8*256-1:0] line;
    integer file, items, index, rows;
    real    column_x, column_y;

    function automatic bit blank(input reg [8*256-1:0] text);
        integer position;
        blank = 1'b1;
        for (position = 255; position >= 0; position = position - 1)
            if (blank && text[8*position +: 8] != 8'h00 && text[8*position +: 8] != " "
                      && text[8*position +: 8] != 8'h0a && text[8*position +: 8] != 8'h09) begin
                if (text[8*position +: 8] != "#")
                    blank = 1'b0;
                position = -1;
            end
    endfunction

    task automatic next_line(output bit found);
        found = 1'b0;
        while (!found && !$feof(file)) begin
            line = 0;
            items = $fgets(line, file);
            if (items > 0 && !blank(line))
                found = 1'b1;
        end
    endtask

    bit found;

    initial begin
        count = 0;
        if (!$value$plusargs("params=%s", path)) begin
            $display("ERROR gf_model_table %0s: no +params file", NAME);
            $finish(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("ERROR gf_model_table %0s: cannot open %0s", NAME, path);
            $finish(1);
        end
        next_line(found);
        while (count == 0 && found) begin
            items = $sscanf(line, "%s %d", key, rows);
            if (items == 2 && key == NAME) begin
                if (rows < 1 || rows > SIZE) begin
                    $display("ERROR gf_model_table %0s: %0d points", NAME, rows);
                    $finish(1);
                end
                for (index = 0; index < rows; index = index + 1) begin
                    next_line(found);
                    items = found ? $sscanf(line, "%f %f", column_x, column_y) : 0;
                    if (items != 2 || (index > 0 && column_x <= xs[index-1])) begin
                        $display("ERROR gf_model_table %0s: bad point %0d", NAME, index);
                        $finish(1);
                    end
                    xs[index] = column_x;
                    ys[index] = column_y;
                end
                count = rows;
            end
            next_line(found);
        end
        $fclose(file);
        if (count == 0) begin
            $display("ERROR gf_model_table %0s: no table in %0s", NAME, path);
            $finish(1);
        end
    end

    // ------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------
    // Beyond either end the end segment is extended.
    function automatic real lookup(input real value);
        integer segment;
        if (count == 1)
            return ys[0];
        segment = 0;
        while (segment < count - 2 && value > xs[segment+1])
            segment = segment + 1;
        lookup = ys[segment] + (value - xs[segment]) *
                 (ys[segment+1] - ys[segment]) / (xs[segment+1] - xs[segment]);
    endfunction

    always @(x or count)
        if (count > 0)
            y = lookup(x);

endmodule
