// midcol channel, real-number model

module midcol_model #(
    parameter int COLUMNS = 16
) (
    input  real pixel_v,
    input  real charge_e,
    input  int  column,
    output real out_v
);
    localparam real ELECTRON_C = 1.602176634e-19;

    real gain;
    real a2;
    real a3;
    real offset_v;
    real column_sigma_v;
    real node_f;
    int  seed;
    real column_offset_v [COLUMNS];
    bit  loaded = 0;

    // Read the parameters the model bench wrote
    initial begin
        string path;
        reg [8*32-1:0] name;
        real   value;
        int    file;
        int    count;
        int    seen;
        if (!$value$plusargs("params=%s", path)) begin
            $display("model: no +params=FILE given");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model: cannot open %s", path);
            $fatal(1);
        end
        seen = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count != 2) begin
                $display("model: cannot parse a line of %s", path);
                $fatal(1);
            end
            if (name == "gain")                begin gain = value;           seen |= 1;  end
            else if (name == "a2")             begin a2 = value;             seen |= 2;  end
            else if (name == "a3")             begin a3 = value;             seen |= 4;  end
            else if (name == "offset_v")       begin offset_v = value;       seen |= 8;  end
            else if (name == "column_sigma_v") begin column_sigma_v = value; seen |= 16; end
            else if (name == "node_f")         begin node_f = value;         seen |= 32; end
            else if (name == "seed")           begin seed = int'(value);     seen |= 64; end
        end
        $fclose(file);
        if (seen != 127) begin
            $display("model: %s lacks a parameter (found mask %0d of 127)", path, seen);
            $fatal(1);
        end

        // Draw the column offsets once, from the file's seed
        for (int k = 0; k < COLUMNS; k++)
            column_offset_v[k] = column_sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6;
        loaded = 1;
    end

    // Pixel-node difference, with charge converted on the node capacitance
    real v;
    always @* begin
        if (loaded) begin
            v = pixel_v + charge_e * ELECTRON_C / node_f;
            out_v = gain * (v + a2 * v * v + a3 * v * v * v) + offset_v + column_offset_v[column];
        end
    end
endmodule
