// midcol model ramp testbench

module model_tb;
    real pixel_v;
    real charge_e;
    int  column;
    real out_v;
    int  steps;
    real top_v;

    midcol_model dut (.pixel_v(pixel_v), .charge_e(charge_e), .column(column), .out_v(out_v));

    // Read the ramp from dark to the top, in column 0 and then across the columns
    initial begin
        if (!$value$plusargs("steps=%d", steps)) steps = 21;
        if (!$value$plusargs("top=%f", top_v)) top_v = 1.0;
        charge_e = 0.0;
        column = 0;
        pixel_v = 0.0;
        #1;
        $display("read pixel_v output_v");
        for (int k = 0; k < steps; k++) begin
            pixel_v = top_v * k / (steps - 1);
            #1;
            $display("read %.9f %.9f", pixel_v, out_v);
        end
        pixel_v = 0.0;
        for (int k = 0; k < dut.COLUMNS; k++) begin
            column = k;
            #1;
            $display("dark %0d %.9f", k, out_v);
        end
        $finish;
    end
endmodule
